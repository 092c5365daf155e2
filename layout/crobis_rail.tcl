# bank rail pump and band selector, in the reserved band under the long devices

proc rail_and_selector {} {
}
