* crobis_por: PGOOD bench (VDC forced, no RF)
* VDC: 10 ns start from discharged nodes and a brown-out decay (tau 100 ns); rising ramps of 100 ns,
* 300 ns, 1 us and 10 us, each followed by a decay; dropouts from 0.9 V to 0.3 V and 0.1 V with rises of
* 10 ns and 100 ns; the slow ramp 0 -> 1.2 V -> 0 at 12 mV/us; 1.0 V held 25 us for the idle current.
* Asserted: V(PGOOD) > 0.5 * V(VDC), judged where VDC >= 0.2 V. Figures printed as name = number.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/netlist/crobis_core.spice
.include build/netlist/crobis_lim.spice
.include build/netlist/crobis_por.spice
.include spice/crobis.spice
.param band=0
* The whole macro with VDC forced and no RF: the link (50 ohm and the coil, 83 ohm at DC) is a DC path
* across the floating RF pins; its inductance is left out, since no RF flows; BAND
* is tied as the band under test (the detector itself does not depend on the band).
RLINK RFP RFN 83
RB0 BAND 0 {band ? 1e12 : 1}
RB1 BAND vdc {band ? 1 : 1e12}
.option method=gear reltol=1e-4

Vdc vdc 0 pwl(
+ 0u 0
+ 0.01u 1.2
+ 6u 1.2
+ 6.005u 1.14148
+ 6.01u 1.0858
+ 6.015u 1.03285
+ 6.02u 0.982477
+ 6.025u 0.934561
+ 6.03u 0.888982
+ 6.035u 0.845626
+ 6.04u 0.804384
+ 6.045u 0.765154
+ 6.05u 0.727837
+ 6.055u 0.69234
+ 6.06u 0.658574
+ 6.065u 0.626455
+ 6.07u 0.595902
+ 6.075u 0.56684
+ 6.08u 0.539195
+ 6.085u 0.512898
+ 6.09u 0.487884
+ 6.095u 0.464089
+ 6.1u 0.441455
+ 6.105u 0.419925
+ 6.11u 0.399445
+ 6.115u 0.379964
+ 6.12u 0.361433
+ 6.125u 0.343806
+ 6.13u 0.327038
+ 6.135u 0.311088
+ 6.14u 0.295916
+ 6.145u 0.281484
+ 6.15u 0.267756
+ 6.155u 0.254698
+ 6.16u 0.242276
+ 6.165u 0.23046
+ 6.17u 0.21922
+ 6.175u 0.208529
+ 6.18u 0.198359
+ 6.185u 0.188685
+ 6.19u 0.179482
+ 6.195u 0.170729
+ 6.2u 0.162402
+ 6.205u 0.154482
+ 6.21u 0.146948
+ 6.215u 0.139781
+ 6.22u 0.132964
+ 6.225u 0.126479
+ 6.23u 0.120311
+ 6.235u 0.114443
+ 6.24u 0.108862
+ 6.245u 0.103552
+ 6.25u 0.098502
+ 6.255u 0.093698
+ 6.26u 0.0891283
+ 6.265u 0.0847815
+ 6.27u 0.0806466
+ 6.275u 0.0767134
+ 6.28u 0.0729721
+ 6.285u 0.0694132
+ 6.29u 0.0660279
+ 6.295u 0.0628076
+ 6.3u 0.0597445
+ 6.305u 0.0568307
+ 6.31u 0.054059
+ 6.315u 0.0514226
+ 6.32u 0.0489146
+ 6.325u 0.046529
+ 6.33u 0.0442598
+ 6.335u 0.0421012
+ 6.34u 0.0400479
+ 6.345u 0.0380948
+ 6.35u 0.0362369
+ 6.355u 0.0344696
+ 6.36u 0.0327885
+ 6.365u 0.0311894
+ 6.37u 0.0296682
+ 6.375u 0.0282213
+ 6.38u 0.0268449
+ 6.385u 0.0255357
+ 6.39u 0.0242903
+ 6.395u 0.0231056
+ 6.4u 0.0219788
+ 6.405u 0.0209068
+ 6.41u 0.0198872
+ 6.415u 0.0189173
+ 6.42u 0.0179947
+ 6.425u 0.0171171
+ 6.43u 0.0162823
+ 6.435u 0.0154882
+ 6.44u 0.0147328
+ 6.445u 0.0140143
+ 6.45u 0.0133308
+ 6.455u 0.0126806
+ 6.46u 0.0120622
+ 6.465u 0.0114739
+ 6.47u 0.0109143
+ 6.475u 0.010382
+ 6.48u 0.0098757
+ 6.485u 0.00939405
+ 6.49u 0.0089359
+ 6.495u 0.00850009
+ 6.5u 0.00808554
+ 6.505u 0.0076912
+ 6.51u 0.0073161
+ 6.515u 0.00695929
+ 6.52u 0.00661988
+ 6.525u 0.00629702
+ 6.53u 0.00598991
+ 6.535u 0.00569778
+ 6.54u 0.0054199
+ 6.545u 0.00515557
+ 6.55u 0.00490413
+ 6.555u 0.00466495
+ 6.56u 0.00443744
+ 6.565u 0.00422102
+ 6.57u 0.00401516
+ 6.575u 0.00381934
+ 6.58u 0.00363307
+ 6.585u 0.00345588
+ 6.59u 0.00328733
+ 6.595u 0.00312701
+ 6.6u 0.0029745
+ 6.605u 0.00282943
+ 6.61u 0.00269144
+ 6.615u 0.00256018
+ 6.62u 0.00243532
+ 6.625u 0.00231654
+ 6.63u 0.00220357
+ 6.635u 0.0020961
+ 6.64u 0.00199387
+ 6.645u 0.00189663
+ 6.65u 0.00180413
+ 6.655u 0.00171614
+ 6.66u 0.00163244
+ 6.665u 0.00155283
+ 6.67u 0.00147709
+ 6.675u 0.00140506
+ 6.68u 0.00133653
+ 6.685u 0.00127135
+ 6.69u 0.00120934
+ 6.695u 0.00115036
+ 6.7u 0.00109426
+ 6.705u 0.00104089
+ 6.71u 0.000990126
+ 6.715u 0.000941837
+ 6.72u 0.000895903
+ 6.725u 0.000852209
+ 6.73u 0.000810647
+ 6.735u 0.000771111
+ 6.74u 0.000733503
+ 6.745u 0.00069773
+ 6.75u 0.000663701
+ 6.755u 0.000631332
+ 6.76u 0.000600542
+ 6.765u 0.000571253
+ 6.77u 0.000543393
+ 6.775u 0.000516891
+ 6.78u 0.000491682
+ 6.785u 0.000467702
+ 6.79u 0.000444892
+ 6.795u 0.000423195
+ 6.8u 0.000402555
+ 6.805u 0.000382922
+ 6.81u 0.000364247
+ 6.815u 0.000346482
+ 6.82u 0.000329584
+ 6.825u 0.00031351
+ 6.83u 0.00029822
+ 6.835u 0.000283676
+ 6.84u 0.000269841
+ 6.845u 0.00025668
+ 6.85u 0.000244162
+ 6.855u 0.000232254
+ 6.86u 0.000220927
+ 6.865u 0.000210152
+ 6.87u 0.000199903
+ 6.875u 0.000190154
+ 6.88u 0.00018088
+ 6.885u 0.000172058
+ 6.89u 0.000163667
+ 6.895u 0.000155685
+ 6.9u 0.000148092
+ 6.905u 0.000140869
+ 6.91u 0.000133999
+ 6.915u 0.000127464
+ 6.92u 0.000121247
+ 6.925u 0.000115334
+ 6.93u 0.000109709
+ 6.935u 0.000104359
+ 6.94u 9.92689e-05
+ 6.945u 9.44275e-05
+ 6.95u 8.98222e-05
+ 6.955u 8.54415e-05
+ 6.96u 8.12745e-05
+ 6.965u 7.73107e-05
+ 6.97u 7.35402e-05
+ 6.975u 6.99536e-05
+ 6.98u 6.65419e-05
+ 6.985u 6.32966e-05
+ 6.99u 6.02096e-05
+ 6.995u 5.72732e-05
+ 7u 5.44799e-05
+ 7.005u 5.18229e-05
+ 7.01u 4.92955e-05
+ 7.015u 4.68913e-05
+ 7.02u 4.46044e-05
+ 7.025u 4.2429e-05
+ 7.03u 4.03597e-05
+ 7.035u 3.83913e-05
+ 7.04u 3.6519e-05
+ 7.045u 3.47379e-05
+ 7.05u 3.30437e-05
+ 7.055u 3.14322e-05
+ 7.06u 2.98992e-05
+ 7.065u 2.8441e-05
+ 7.07u 2.70539e-05
+ 7.075u 2.57345e-05
+ 7.08u 2.44794e-05
+ 7.085u 2.32855e-05
+ 7.09u 2.21499e-05
+ 7.095u 2.10696e-05
+ 7.1u 2.0042e-05
+ 7.105u 1.90646e-05
+ 7.11u 1.81348e-05
+ 7.115u 1.72503e-05
+ 7.12u 1.6409e-05
+ 7.125u 1.56088e-05
+ 7.13u 1.48475e-05
+ 7.135u 1.41234e-05
+ 7.14u 1.34346e-05
+ 7.145u 1.27794e-05
+ 7.15u 1.21561e-05
+ 7.155u 1.15633e-05
+ 7.16u 1.09993e-05
+ 7.165u 1.04629e-05
+ 7.17u 9.95258e-06
+ 7.175u 9.46719e-06
+ 7.18u 9.00547e-06
+ 7.185u 8.56627e-06
+ 7.19u 8.14849e-06
+ 7.195u 7.75108e-06
+ 7.2u 7.37305e-06
+ 7.205u 7.01347e-06
+ 7.21u 6.67142e-06
+ 7.215u 6.34605e-06
+ 7.22u 6.03655e-06
+ 7.225u 5.74214e-06
+ 7.23u 5.46209e-06
+ 7.235u 5.1957e-06
+ 7.24u 4.94231e-06
+ 7.245u 4.70127e-06
+ 7.25u 4.47198e-06
+ 7.255u 4.25388e-06
+ 7.26u 4.04642e-06
+ 7.265u 3.84907e-06
+ 7.27u 3.66135e-06
+ 7.275u 3.48278e-06
+ 7.28u 3.31293e-06
+ 7.285u 3.15135e-06
+ 7.29u 2.99766e-06
+ 7.295u 2.85146e-06
+ 7.3u 2.7124e-06
+ 7.305u 2.58011e-06
+ 7.31u 2.45428e-06
+ 7.315u 2.33458e-06
+ 7.32u 2.22072e-06
+ 7.325u 2.11242e-06
+ 7.33u 2.00939e-06
+ 7.335u 1.91139e-06
+ 7.34u 1.81817e-06
+ 7.345u 1.7295e-06
+ 7.35u 1.64515e-06
+ 7.355u 1.56492e-06
+ 7.36u 1.48859e-06
+ 7.365u 1.41599e-06
+ 7.37u 1.34694e-06
+ 7.375u 1.28124e-06
+ 7.38u 1.21876e-06
+ 7.385u 1.15932e-06
+ 7.39u 1.10278e-06
+ 7.395u 1.04899e-06
+ 7.4u 9.97834e-07
+ 7.405u 9.4917e-07
+ 7.41u 9.02878e-07
+ 7.415u 8.58844e-07
+ 7.42u 8.16958e-07
+ 7.425u 7.77114e-07
+ 7.43u 7.39214e-07
+ 7.435u 7.03162e-07
+ 7.44u 6.68868e-07
+ 7.445u 6.36247e-07
+ 7.45u 6.05217e-07
+ 7.455u 5.757e-07
+ 7.46u 5.47623e-07
+ 7.465u 5.20915e-07
+ 7.47u 4.9551e-07
+ 7.475u 4.71344e-07
+ 7.48u 4.48356e-07
+ 7.485u 4.26489e-07
+ 7.49u 4.05689e-07
+ 7.495u 3.85904e-07
+ 7.5u 0
+ 9u 0
+ 9.1u 1.2
+ 14.1u 1.2
+ 14.105u 1.14148
+ 14.11u 1.0858
+ 14.115u 1.03285
+ 14.12u 0.982477
+ 14.125u 0.934561
+ 14.13u 0.888982
+ 14.135u 0.845626
+ 14.14u 0.804384
+ 14.145u 0.765154
+ 14.15u 0.727837
+ 14.155u 0.69234
+ 14.16u 0.658574
+ 14.165u 0.626455
+ 14.17u 0.595902
+ 14.175u 0.56684
+ 14.18u 0.539195
+ 14.185u 0.512898
+ 14.19u 0.487884
+ 14.195u 0.464089
+ 14.2u 0.441455
+ 14.205u 0.419925
+ 14.21u 0.399445
+ 14.215u 0.379964
+ 14.22u 0.361433
+ 14.225u 0.343806
+ 14.23u 0.327038
+ 14.235u 0.311088
+ 14.24u 0.295916
+ 14.245u 0.281484
+ 14.25u 0.267756
+ 14.255u 0.254698
+ 14.26u 0.242276
+ 14.265u 0.23046
+ 14.27u 0.21922
+ 14.275u 0.208529
+ 14.28u 0.198359
+ 14.285u 0.188685
+ 14.29u 0.179482
+ 14.295u 0.170729
+ 14.3u 0.162402
+ 14.305u 0.154482
+ 14.31u 0.146948
+ 14.315u 0.139781
+ 14.32u 0.132964
+ 14.325u 0.126479
+ 14.33u 0.120311
+ 14.335u 0.114443
+ 14.34u 0.108862
+ 14.345u 0.103552
+ 14.35u 0.098502
+ 14.355u 0.093698
+ 14.36u 0.0891283
+ 14.365u 0.0847815
+ 14.37u 0.0806466
+ 14.375u 0.0767134
+ 14.38u 0.0729721
+ 14.385u 0.0694132
+ 14.39u 0.0660279
+ 14.395u 0.0628076
+ 14.4u 0.0597445
+ 14.405u 0.0568307
+ 14.41u 0.054059
+ 14.415u 0.0514226
+ 14.42u 0.0489146
+ 14.425u 0.046529
+ 14.43u 0.0442598
+ 14.435u 0.0421012
+ 14.44u 0.0400479
+ 14.445u 0.0380948
+ 14.45u 0.0362369
+ 14.455u 0.0344696
+ 14.46u 0.0327885
+ 14.465u 0.0311894
+ 14.47u 0.0296682
+ 14.475u 0.0282213
+ 14.48u 0.0268449
+ 14.485u 0.0255357
+ 14.49u 0.0242903
+ 14.495u 0.0231056
+ 14.5u 0.0219788
+ 14.505u 0.0209068
+ 14.51u 0.0198872
+ 14.515u 0.0189173
+ 14.52u 0.0179947
+ 14.525u 0.0171171
+ 14.53u 0.0162823
+ 14.535u 0.0154882
+ 14.54u 0.0147328
+ 14.545u 0.0140143
+ 14.55u 0.0133308
+ 14.555u 0.0126806
+ 14.56u 0.0120622
+ 14.565u 0.0114739
+ 14.57u 0.0109143
+ 14.575u 0.010382
+ 14.58u 0.0098757
+ 14.585u 0.00939405
+ 14.59u 0.0089359
+ 14.595u 0.00850009
+ 14.6u 0.00808554
+ 14.605u 0.0076912
+ 14.61u 0.0073161
+ 14.615u 0.00695929
+ 14.62u 0.00661988
+ 14.625u 0.00629702
+ 14.63u 0.00598991
+ 14.635u 0.00569778
+ 14.64u 0.0054199
+ 14.645u 0.00515557
+ 14.65u 0.00490413
+ 14.655u 0.00466495
+ 14.66u 0.00443744
+ 14.665u 0.00422102
+ 14.67u 0.00401516
+ 14.675u 0.00381934
+ 14.68u 0.00363307
+ 14.685u 0.00345588
+ 14.69u 0.00328733
+ 14.695u 0.00312701
+ 14.7u 0.0029745
+ 14.705u 0.00282943
+ 14.71u 0.00269144
+ 14.715u 0.00256018
+ 14.72u 0.00243532
+ 14.725u 0.00231654
+ 14.73u 0.00220357
+ 14.735u 0.0020961
+ 14.74u 0.00199387
+ 14.745u 0.00189663
+ 14.75u 0.00180413
+ 14.755u 0.00171614
+ 14.76u 0.00163244
+ 14.765u 0.00155283
+ 14.77u 0.00147709
+ 14.775u 0.00140506
+ 14.78u 0.00133653
+ 14.785u 0.00127135
+ 14.79u 0.00120934
+ 14.795u 0.00115036
+ 14.8u 0.00109426
+ 14.805u 0.00104089
+ 14.81u 0.000990126
+ 14.815u 0.000941837
+ 14.82u 0.000895903
+ 14.825u 0.000852209
+ 14.83u 0.000810647
+ 14.835u 0.000771111
+ 14.84u 0.000733503
+ 14.845u 0.00069773
+ 14.85u 0.000663701
+ 14.855u 0.000631332
+ 14.86u 0.000600542
+ 14.865u 0.000571253
+ 14.87u 0.000543393
+ 14.875u 0.000516891
+ 14.88u 0.000491682
+ 14.885u 0.000467702
+ 14.89u 0.000444892
+ 14.895u 0.000423195
+ 14.9u 0.000402555
+ 14.905u 0.000382922
+ 14.91u 0.000364247
+ 14.915u 0.000346482
+ 14.92u 0.000329584
+ 14.925u 0.00031351
+ 14.93u 0.00029822
+ 14.935u 0.000283676
+ 14.94u 0.000269841
+ 14.945u 0.00025668
+ 14.95u 0.000244162
+ 14.955u 0.000232254
+ 14.96u 0.000220927
+ 14.965u 0.000210152
+ 14.97u 0.000199903
+ 14.975u 0.000190154
+ 14.98u 0.00018088
+ 14.985u 0.000172058
+ 14.99u 0.000163667
+ 14.995u 0.000155685
+ 15u 0.000148092
+ 15.005u 0.000140869
+ 15.01u 0.000133999
+ 15.015u 0.000127464
+ 15.02u 0.000121247
+ 15.025u 0.000115334
+ 15.03u 0.000109709
+ 15.035u 0.000104359
+ 15.04u 9.92689e-05
+ 15.045u 9.44275e-05
+ 15.05u 8.98222e-05
+ 15.055u 8.54415e-05
+ 15.06u 8.12745e-05
+ 15.065u 7.73107e-05
+ 15.07u 7.35402e-05
+ 15.075u 6.99536e-05
+ 15.08u 6.65419e-05
+ 15.085u 6.32966e-05
+ 15.09u 6.02096e-05
+ 15.095u 5.72732e-05
+ 15.1u 5.44799e-05
+ 15.105u 5.18229e-05
+ 15.11u 4.92955e-05
+ 15.115u 4.68913e-05
+ 15.12u 4.46044e-05
+ 15.125u 4.2429e-05
+ 15.13u 4.03597e-05
+ 15.135u 3.83913e-05
+ 15.14u 3.6519e-05
+ 15.145u 3.47379e-05
+ 15.15u 3.30437e-05
+ 15.155u 3.14322e-05
+ 15.16u 2.98992e-05
+ 15.165u 2.8441e-05
+ 15.17u 2.70539e-05
+ 15.175u 2.57345e-05
+ 15.18u 2.44794e-05
+ 15.185u 2.32855e-05
+ 15.19u 2.21499e-05
+ 15.195u 2.10696e-05
+ 15.2u 2.0042e-05
+ 15.205u 1.90646e-05
+ 15.21u 1.81348e-05
+ 15.215u 1.72503e-05
+ 15.22u 1.6409e-05
+ 15.225u 1.56088e-05
+ 15.23u 1.48475e-05
+ 15.235u 1.41234e-05
+ 15.24u 1.34346e-05
+ 15.245u 1.27794e-05
+ 15.25u 1.21561e-05
+ 15.255u 1.15633e-05
+ 15.26u 1.09993e-05
+ 15.265u 1.04629e-05
+ 15.27u 9.95258e-06
+ 15.275u 9.46719e-06
+ 15.28u 9.00547e-06
+ 15.285u 8.56627e-06
+ 15.29u 8.14849e-06
+ 15.295u 7.75108e-06
+ 15.3u 7.37305e-06
+ 15.305u 7.01347e-06
+ 15.31u 6.67142e-06
+ 15.315u 6.34605e-06
+ 15.32u 6.03655e-06
+ 15.325u 5.74214e-06
+ 15.33u 5.46209e-06
+ 15.335u 5.1957e-06
+ 15.34u 4.94231e-06
+ 15.345u 4.70127e-06
+ 15.35u 4.47198e-06
+ 15.355u 4.25388e-06
+ 15.36u 4.04642e-06
+ 15.365u 3.84907e-06
+ 15.37u 3.66135e-06
+ 15.375u 3.48278e-06
+ 15.38u 3.31293e-06
+ 15.385u 3.15135e-06
+ 15.39u 2.99766e-06
+ 15.395u 2.85146e-06
+ 15.4u 2.7124e-06
+ 15.405u 2.58011e-06
+ 15.41u 2.45428e-06
+ 15.415u 2.33458e-06
+ 15.42u 2.22072e-06
+ 15.425u 2.11242e-06
+ 15.43u 2.00939e-06
+ 15.435u 1.91139e-06
+ 15.44u 1.81817e-06
+ 15.445u 1.7295e-06
+ 15.45u 1.64515e-06
+ 15.455u 1.56492e-06
+ 15.46u 1.48859e-06
+ 15.465u 1.41599e-06
+ 15.47u 1.34694e-06
+ 15.475u 1.28124e-06
+ 15.48u 1.21876e-06
+ 15.485u 1.15932e-06
+ 15.49u 1.10278e-06
+ 15.495u 1.04899e-06
+ 15.5u 9.97834e-07
+ 15.505u 9.4917e-07
+ 15.51u 9.02878e-07
+ 15.515u 8.58844e-07
+ 15.52u 8.16958e-07
+ 15.525u 7.77114e-07
+ 15.53u 7.39214e-07
+ 15.535u 7.03162e-07
+ 15.54u 6.68868e-07
+ 15.545u 6.36247e-07
+ 15.55u 6.05217e-07
+ 15.555u 5.757e-07
+ 15.56u 5.47623e-07
+ 15.565u 5.20915e-07
+ 15.57u 4.9551e-07
+ 15.575u 4.71344e-07
+ 15.58u 4.48356e-07
+ 15.585u 4.26489e-07
+ 15.59u 4.05689e-07
+ 15.595u 3.85904e-07
+ 15.6u 0
+ 17.1u 0
+ 17.4u 1.2
+ 22.4u 1.2
+ 22.405u 1.14148
+ 22.41u 1.0858
+ 22.415u 1.03285
+ 22.42u 0.982477
+ 22.425u 0.934561
+ 22.43u 0.888982
+ 22.435u 0.845626
+ 22.44u 0.804384
+ 22.445u 0.765154
+ 22.45u 0.727837
+ 22.455u 0.69234
+ 22.46u 0.658574
+ 22.465u 0.626455
+ 22.47u 0.595902
+ 22.475u 0.56684
+ 22.48u 0.539195
+ 22.485u 0.512898
+ 22.49u 0.487884
+ 22.495u 0.464089
+ 22.5u 0.441455
+ 22.505u 0.419925
+ 22.51u 0.399445
+ 22.515u 0.379964
+ 22.52u 0.361433
+ 22.525u 0.343806
+ 22.53u 0.327038
+ 22.535u 0.311088
+ 22.54u 0.295916
+ 22.545u 0.281484
+ 22.55u 0.267756
+ 22.555u 0.254698
+ 22.56u 0.242276
+ 22.565u 0.23046
+ 22.57u 0.21922
+ 22.575u 0.208529
+ 22.58u 0.198359
+ 22.585u 0.188685
+ 22.59u 0.179482
+ 22.595u 0.170729
+ 22.6u 0.162402
+ 22.605u 0.154482
+ 22.61u 0.146948
+ 22.615u 0.139781
+ 22.62u 0.132964
+ 22.625u 0.126479
+ 22.63u 0.120311
+ 22.635u 0.114443
+ 22.64u 0.108862
+ 22.645u 0.103552
+ 22.65u 0.098502
+ 22.655u 0.093698
+ 22.66u 0.0891283
+ 22.665u 0.0847815
+ 22.67u 0.0806466
+ 22.675u 0.0767134
+ 22.68u 0.0729721
+ 22.685u 0.0694132
+ 22.69u 0.0660279
+ 22.695u 0.0628076
+ 22.7u 0.0597445
+ 22.705u 0.0568307
+ 22.71u 0.054059
+ 22.715u 0.0514226
+ 22.72u 0.0489146
+ 22.725u 0.046529
+ 22.73u 0.0442598
+ 22.735u 0.0421012
+ 22.74u 0.0400479
+ 22.745u 0.0380948
+ 22.75u 0.0362369
+ 22.755u 0.0344696
+ 22.76u 0.0327885
+ 22.765u 0.0311894
+ 22.77u 0.0296682
+ 22.775u 0.0282213
+ 22.78u 0.0268449
+ 22.785u 0.0255357
+ 22.79u 0.0242903
+ 22.795u 0.0231056
+ 22.8u 0.0219788
+ 22.805u 0.0209068
+ 22.81u 0.0198872
+ 22.815u 0.0189173
+ 22.82u 0.0179947
+ 22.825u 0.0171171
+ 22.83u 0.0162823
+ 22.835u 0.0154882
+ 22.84u 0.0147328
+ 22.845u 0.0140143
+ 22.85u 0.0133308
+ 22.855u 0.0126806
+ 22.86u 0.0120622
+ 22.865u 0.0114739
+ 22.87u 0.0109143
+ 22.875u 0.010382
+ 22.88u 0.0098757
+ 22.885u 0.00939405
+ 22.89u 0.0089359
+ 22.895u 0.00850009
+ 22.9u 0.00808554
+ 22.905u 0.0076912
+ 22.91u 0.0073161
+ 22.915u 0.00695929
+ 22.92u 0.00661988
+ 22.925u 0.00629702
+ 22.93u 0.00598991
+ 22.935u 0.00569778
+ 22.94u 0.0054199
+ 22.945u 0.00515557
+ 22.95u 0.00490413
+ 22.955u 0.00466495
+ 22.96u 0.00443744
+ 22.965u 0.00422102
+ 22.97u 0.00401516
+ 22.975u 0.00381934
+ 22.98u 0.00363307
+ 22.985u 0.00345588
+ 22.99u 0.00328733
+ 22.995u 0.00312701
+ 23u 0.0029745
+ 23.005u 0.00282943
+ 23.01u 0.00269144
+ 23.015u 0.00256018
+ 23.02u 0.00243532
+ 23.025u 0.00231654
+ 23.03u 0.00220357
+ 23.035u 0.0020961
+ 23.04u 0.00199387
+ 23.045u 0.00189663
+ 23.05u 0.00180413
+ 23.055u 0.00171614
+ 23.06u 0.00163244
+ 23.065u 0.00155283
+ 23.07u 0.00147709
+ 23.075u 0.00140506
+ 23.08u 0.00133653
+ 23.085u 0.00127135
+ 23.09u 0.00120934
+ 23.095u 0.00115036
+ 23.1u 0.00109426
+ 23.105u 0.00104089
+ 23.11u 0.000990126
+ 23.115u 0.000941837
+ 23.12u 0.000895903
+ 23.125u 0.000852209
+ 23.13u 0.000810647
+ 23.135u 0.000771111
+ 23.14u 0.000733503
+ 23.145u 0.00069773
+ 23.15u 0.000663701
+ 23.155u 0.000631332
+ 23.16u 0.000600542
+ 23.165u 0.000571253
+ 23.17u 0.000543393
+ 23.175u 0.000516891
+ 23.18u 0.000491682
+ 23.185u 0.000467702
+ 23.19u 0.000444892
+ 23.195u 0.000423195
+ 23.2u 0.000402555
+ 23.205u 0.000382922
+ 23.21u 0.000364247
+ 23.215u 0.000346482
+ 23.22u 0.000329584
+ 23.225u 0.00031351
+ 23.23u 0.00029822
+ 23.235u 0.000283676
+ 23.24u 0.000269841
+ 23.245u 0.00025668
+ 23.25u 0.000244162
+ 23.255u 0.000232254
+ 23.26u 0.000220927
+ 23.265u 0.000210152
+ 23.27u 0.000199903
+ 23.275u 0.000190154
+ 23.28u 0.00018088
+ 23.285u 0.000172058
+ 23.29u 0.000163667
+ 23.295u 0.000155685
+ 23.3u 0.000148092
+ 23.305u 0.000140869
+ 23.31u 0.000133999
+ 23.315u 0.000127464
+ 23.32u 0.000121247
+ 23.325u 0.000115334
+ 23.33u 0.000109709
+ 23.335u 0.000104359
+ 23.34u 9.92689e-05
+ 23.345u 9.44275e-05
+ 23.35u 8.98222e-05
+ 23.355u 8.54415e-05
+ 23.36u 8.12745e-05
+ 23.365u 7.73107e-05
+ 23.37u 7.35402e-05
+ 23.375u 6.99536e-05
+ 23.38u 6.65419e-05
+ 23.385u 6.32966e-05
+ 23.39u 6.02096e-05
+ 23.395u 5.72732e-05
+ 23.4u 5.44799e-05
+ 23.405u 5.18229e-05
+ 23.41u 4.92955e-05
+ 23.415u 4.68913e-05
+ 23.42u 4.46044e-05
+ 23.425u 4.2429e-05
+ 23.43u 4.03597e-05
+ 23.435u 3.83913e-05
+ 23.44u 3.6519e-05
+ 23.445u 3.47379e-05
+ 23.45u 3.30437e-05
+ 23.455u 3.14322e-05
+ 23.46u 2.98992e-05
+ 23.465u 2.8441e-05
+ 23.47u 2.70539e-05
+ 23.475u 2.57345e-05
+ 23.48u 2.44794e-05
+ 23.485u 2.32855e-05
+ 23.49u 2.21499e-05
+ 23.495u 2.10696e-05
+ 23.5u 2.0042e-05
+ 23.505u 1.90646e-05
+ 23.51u 1.81348e-05
+ 23.515u 1.72503e-05
+ 23.52u 1.6409e-05
+ 23.525u 1.56088e-05
+ 23.53u 1.48475e-05
+ 23.535u 1.41234e-05
+ 23.54u 1.34346e-05
+ 23.545u 1.27794e-05
+ 23.55u 1.21561e-05
+ 23.555u 1.15633e-05
+ 23.56u 1.09993e-05
+ 23.565u 1.04629e-05
+ 23.57u 9.95258e-06
+ 23.575u 9.46719e-06
+ 23.58u 9.00547e-06
+ 23.585u 8.56627e-06
+ 23.59u 8.14849e-06
+ 23.595u 7.75108e-06
+ 23.6u 7.37305e-06
+ 23.605u 7.01347e-06
+ 23.61u 6.67142e-06
+ 23.615u 6.34605e-06
+ 23.62u 6.03655e-06
+ 23.625u 5.74214e-06
+ 23.63u 5.46209e-06
+ 23.635u 5.1957e-06
+ 23.64u 4.94231e-06
+ 23.645u 4.70127e-06
+ 23.65u 4.47198e-06
+ 23.655u 4.25388e-06
+ 23.66u 4.04642e-06
+ 23.665u 3.84907e-06
+ 23.67u 3.66135e-06
+ 23.675u 3.48278e-06
+ 23.68u 3.31293e-06
+ 23.685u 3.15135e-06
+ 23.69u 2.99766e-06
+ 23.695u 2.85146e-06
+ 23.7u 2.7124e-06
+ 23.705u 2.58011e-06
+ 23.71u 2.45428e-06
+ 23.715u 2.33458e-06
+ 23.72u 2.22072e-06
+ 23.725u 2.11242e-06
+ 23.73u 2.00939e-06
+ 23.735u 1.91139e-06
+ 23.74u 1.81817e-06
+ 23.745u 1.7295e-06
+ 23.75u 1.64515e-06
+ 23.755u 1.56492e-06
+ 23.76u 1.48859e-06
+ 23.765u 1.41599e-06
+ 23.77u 1.34694e-06
+ 23.775u 1.28124e-06
+ 23.78u 1.21876e-06
+ 23.785u 1.15932e-06
+ 23.79u 1.10278e-06
+ 23.795u 1.04899e-06
+ 23.8u 9.97834e-07
+ 23.805u 9.4917e-07
+ 23.81u 9.02878e-07
+ 23.815u 8.58844e-07
+ 23.82u 8.16958e-07
+ 23.825u 7.77114e-07
+ 23.83u 7.39214e-07
+ 23.835u 7.03162e-07
+ 23.84u 6.68868e-07
+ 23.845u 6.36247e-07
+ 23.85u 6.05217e-07
+ 23.855u 5.757e-07
+ 23.86u 5.47623e-07
+ 23.865u 5.20915e-07
+ 23.87u 4.9551e-07
+ 23.875u 4.71344e-07
+ 23.88u 4.48356e-07
+ 23.885u 4.26489e-07
+ 23.89u 4.05689e-07
+ 23.895u 3.85904e-07
+ 23.9u 0
+ 25.4u 0
+ 26.4u 1.2
+ 31.4u 1.2
+ 31.405u 1.14148
+ 31.41u 1.0858
+ 31.415u 1.03285
+ 31.42u 0.982477
+ 31.425u 0.934561
+ 31.43u 0.888982
+ 31.435u 0.845626
+ 31.44u 0.804384
+ 31.445u 0.765154
+ 31.45u 0.727837
+ 31.455u 0.69234
+ 31.46u 0.658574
+ 31.465u 0.626455
+ 31.47u 0.595902
+ 31.475u 0.56684
+ 31.48u 0.539195
+ 31.485u 0.512898
+ 31.49u 0.487884
+ 31.495u 0.464089
+ 31.5u 0.441455
+ 31.505u 0.419925
+ 31.51u 0.399445
+ 31.515u 0.379964
+ 31.52u 0.361433
+ 31.525u 0.343806
+ 31.53u 0.327038
+ 31.535u 0.311088
+ 31.54u 0.295916
+ 31.545u 0.281484
+ 31.55u 0.267756
+ 31.555u 0.254698
+ 31.56u 0.242276
+ 31.565u 0.23046
+ 31.57u 0.21922
+ 31.575u 0.208529
+ 31.58u 0.198359
+ 31.585u 0.188685
+ 31.59u 0.179482
+ 31.595u 0.170729
+ 31.6u 0.162402
+ 31.605u 0.154482
+ 31.61u 0.146948
+ 31.615u 0.139781
+ 31.62u 0.132964
+ 31.625u 0.126479
+ 31.63u 0.120311
+ 31.635u 0.114443
+ 31.64u 0.108862
+ 31.645u 0.103552
+ 31.65u 0.098502
+ 31.655u 0.093698
+ 31.66u 0.0891283
+ 31.665u 0.0847815
+ 31.67u 0.0806466
+ 31.675u 0.0767134
+ 31.68u 0.0729721
+ 31.685u 0.0694132
+ 31.69u 0.0660279
+ 31.695u 0.0628076
+ 31.7u 0.0597445
+ 31.705u 0.0568307
+ 31.71u 0.054059
+ 31.715u 0.0514226
+ 31.72u 0.0489146
+ 31.725u 0.046529
+ 31.73u 0.0442598
+ 31.735u 0.0421012
+ 31.74u 0.0400479
+ 31.745u 0.0380948
+ 31.75u 0.0362369
+ 31.755u 0.0344696
+ 31.76u 0.0327885
+ 31.765u 0.0311894
+ 31.77u 0.0296682
+ 31.775u 0.0282213
+ 31.78u 0.0268449
+ 31.785u 0.0255357
+ 31.79u 0.0242903
+ 31.795u 0.0231056
+ 31.8u 0.0219788
+ 31.805u 0.0209068
+ 31.81u 0.0198872
+ 31.815u 0.0189173
+ 31.82u 0.0179947
+ 31.825u 0.0171171
+ 31.83u 0.0162823
+ 31.835u 0.0154882
+ 31.84u 0.0147328
+ 31.845u 0.0140143
+ 31.85u 0.0133308
+ 31.855u 0.0126806
+ 31.86u 0.0120622
+ 31.865u 0.0114739
+ 31.87u 0.0109143
+ 31.875u 0.010382
+ 31.88u 0.0098757
+ 31.885u 0.00939405
+ 31.89u 0.0089359
+ 31.895u 0.00850009
+ 31.9u 0.00808554
+ 31.905u 0.0076912
+ 31.91u 0.0073161
+ 31.915u 0.00695929
+ 31.92u 0.00661988
+ 31.925u 0.00629702
+ 31.93u 0.00598991
+ 31.935u 0.00569778
+ 31.94u 0.0054199
+ 31.945u 0.00515557
+ 31.95u 0.00490413
+ 31.955u 0.00466495
+ 31.96u 0.00443744
+ 31.965u 0.00422102
+ 31.97u 0.00401516
+ 31.975u 0.00381934
+ 31.98u 0.00363307
+ 31.985u 0.00345588
+ 31.99u 0.00328733
+ 31.995u 0.00312701
+ 32u 0.0029745
+ 32.005u 0.00282943
+ 32.01u 0.00269144
+ 32.015u 0.00256018
+ 32.02u 0.00243532
+ 32.025u 0.00231654
+ 32.03u 0.00220357
+ 32.035u 0.0020961
+ 32.04u 0.00199387
+ 32.045u 0.00189663
+ 32.05u 0.00180413
+ 32.055u 0.00171614
+ 32.06u 0.00163244
+ 32.065u 0.00155283
+ 32.07u 0.00147709
+ 32.075u 0.00140506
+ 32.08u 0.00133653
+ 32.085u 0.00127135
+ 32.09u 0.00120934
+ 32.095u 0.00115036
+ 32.1u 0.00109426
+ 32.105u 0.00104089
+ 32.11u 0.000990126
+ 32.115u 0.000941837
+ 32.12u 0.000895903
+ 32.125u 0.000852209
+ 32.13u 0.000810647
+ 32.135u 0.000771111
+ 32.14u 0.000733503
+ 32.145u 0.00069773
+ 32.15u 0.000663701
+ 32.155u 0.000631332
+ 32.16u 0.000600542
+ 32.165u 0.000571253
+ 32.17u 0.000543393
+ 32.175u 0.000516891
+ 32.18u 0.000491682
+ 32.185u 0.000467702
+ 32.19u 0.000444892
+ 32.195u 0.000423195
+ 32.2u 0.000402555
+ 32.205u 0.000382922
+ 32.21u 0.000364247
+ 32.215u 0.000346482
+ 32.22u 0.000329584
+ 32.225u 0.00031351
+ 32.23u 0.00029822
+ 32.235u 0.000283676
+ 32.24u 0.000269841
+ 32.245u 0.00025668
+ 32.25u 0.000244162
+ 32.255u 0.000232254
+ 32.26u 0.000220927
+ 32.265u 0.000210152
+ 32.27u 0.000199903
+ 32.275u 0.000190154
+ 32.28u 0.00018088
+ 32.285u 0.000172058
+ 32.29u 0.000163667
+ 32.295u 0.000155685
+ 32.3u 0.000148092
+ 32.305u 0.000140869
+ 32.31u 0.000133999
+ 32.315u 0.000127464
+ 32.32u 0.000121247
+ 32.325u 0.000115334
+ 32.33u 0.000109709
+ 32.335u 0.000104359
+ 32.34u 9.92689e-05
+ 32.345u 9.44275e-05
+ 32.35u 8.98222e-05
+ 32.355u 8.54415e-05
+ 32.36u 8.12745e-05
+ 32.365u 7.73107e-05
+ 32.37u 7.35402e-05
+ 32.375u 6.99536e-05
+ 32.38u 6.65419e-05
+ 32.385u 6.32966e-05
+ 32.39u 6.02096e-05
+ 32.395u 5.72732e-05
+ 32.4u 5.44799e-05
+ 32.405u 5.18229e-05
+ 32.41u 4.92955e-05
+ 32.415u 4.68913e-05
+ 32.42u 4.46044e-05
+ 32.425u 4.2429e-05
+ 32.43u 4.03597e-05
+ 32.435u 3.83913e-05
+ 32.44u 3.6519e-05
+ 32.445u 3.47379e-05
+ 32.45u 3.30437e-05
+ 32.455u 3.14322e-05
+ 32.46u 2.98992e-05
+ 32.465u 2.8441e-05
+ 32.47u 2.70539e-05
+ 32.475u 2.57345e-05
+ 32.48u 2.44794e-05
+ 32.485u 2.32855e-05
+ 32.49u 2.21499e-05
+ 32.495u 2.10696e-05
+ 32.5u 2.0042e-05
+ 32.505u 1.90646e-05
+ 32.51u 1.81348e-05
+ 32.515u 1.72503e-05
+ 32.52u 1.6409e-05
+ 32.525u 1.56088e-05
+ 32.53u 1.48475e-05
+ 32.535u 1.41234e-05
+ 32.54u 1.34346e-05
+ 32.545u 1.27794e-05
+ 32.55u 1.21561e-05
+ 32.555u 1.15633e-05
+ 32.56u 1.09993e-05
+ 32.565u 1.04629e-05
+ 32.57u 9.95258e-06
+ 32.575u 9.46719e-06
+ 32.58u 9.00547e-06
+ 32.585u 8.56627e-06
+ 32.59u 8.14849e-06
+ 32.595u 7.75108e-06
+ 32.6u 7.37305e-06
+ 32.605u 7.01347e-06
+ 32.61u 6.67142e-06
+ 32.615u 6.34605e-06
+ 32.62u 6.03655e-06
+ 32.625u 5.74214e-06
+ 32.63u 5.46209e-06
+ 32.635u 5.1957e-06
+ 32.64u 4.94231e-06
+ 32.645u 4.70127e-06
+ 32.65u 4.47198e-06
+ 32.655u 4.25388e-06
+ 32.66u 4.04642e-06
+ 32.665u 3.84907e-06
+ 32.67u 3.66135e-06
+ 32.675u 3.48278e-06
+ 32.68u 3.31293e-06
+ 32.685u 3.15135e-06
+ 32.69u 2.99766e-06
+ 32.695u 2.85146e-06
+ 32.7u 2.7124e-06
+ 32.705u 2.58011e-06
+ 32.71u 2.45428e-06
+ 32.715u 2.33458e-06
+ 32.72u 2.22072e-06
+ 32.725u 2.11242e-06
+ 32.73u 2.00939e-06
+ 32.735u 1.91139e-06
+ 32.74u 1.81817e-06
+ 32.745u 1.7295e-06
+ 32.75u 1.64515e-06
+ 32.755u 1.56492e-06
+ 32.76u 1.48859e-06
+ 32.765u 1.41599e-06
+ 32.77u 1.34694e-06
+ 32.775u 1.28124e-06
+ 32.78u 1.21876e-06
+ 32.785u 1.15932e-06
+ 32.79u 1.10278e-06
+ 32.795u 1.04899e-06
+ 32.8u 9.97834e-07
+ 32.805u 9.4917e-07
+ 32.81u 9.02878e-07
+ 32.815u 8.58844e-07
+ 32.82u 8.16958e-07
+ 32.825u 7.77114e-07
+ 32.83u 7.39214e-07
+ 32.835u 7.03162e-07
+ 32.84u 6.68868e-07
+ 32.845u 6.36247e-07
+ 32.85u 6.05217e-07
+ 32.855u 5.757e-07
+ 32.86u 5.47623e-07
+ 32.865u 5.20915e-07
+ 32.87u 4.9551e-07
+ 32.875u 4.71344e-07
+ 32.88u 4.48356e-07
+ 32.885u 4.26489e-07
+ 32.89u 4.05689e-07
+ 32.895u 3.85904e-07
+ 32.9u 0
+ 34.4u 0
+ 44.4u 1.2
+ 49.4u 1.2
+ 49.405u 1.14148
+ 49.41u 1.0858
+ 49.415u 1.03285
+ 49.42u 0.982477
+ 49.425u 0.934561
+ 49.43u 0.888982
+ 49.435u 0.845626
+ 49.44u 0.804384
+ 49.445u 0.765154
+ 49.45u 0.727837
+ 49.455u 0.69234
+ 49.46u 0.658574
+ 49.465u 0.626455
+ 49.47u 0.595902
+ 49.475u 0.56684
+ 49.48u 0.539195
+ 49.485u 0.512898
+ 49.49u 0.487884
+ 49.495u 0.464089
+ 49.5u 0.441455
+ 49.505u 0.419925
+ 49.51u 0.399445
+ 49.515u 0.379964
+ 49.52u 0.361433
+ 49.525u 0.343806
+ 49.53u 0.327038
+ 49.535u 0.311088
+ 49.54u 0.295916
+ 49.545u 0.281484
+ 49.55u 0.267756
+ 49.555u 0.254698
+ 49.56u 0.242276
+ 49.565u 0.23046
+ 49.57u 0.21922
+ 49.575u 0.208529
+ 49.58u 0.198359
+ 49.585u 0.188685
+ 49.59u 0.179482
+ 49.595u 0.170729
+ 49.6u 0.162402
+ 49.605u 0.154482
+ 49.61u 0.146948
+ 49.615u 0.139781
+ 49.62u 0.132964
+ 49.625u 0.126479
+ 49.63u 0.120311
+ 49.635u 0.114443
+ 49.64u 0.108862
+ 49.645u 0.103552
+ 49.65u 0.098502
+ 49.655u 0.093698
+ 49.66u 0.0891283
+ 49.665u 0.0847815
+ 49.67u 0.0806466
+ 49.675u 0.0767134
+ 49.68u 0.0729721
+ 49.685u 0.0694132
+ 49.69u 0.0660279
+ 49.695u 0.0628076
+ 49.7u 0.0597445
+ 49.705u 0.0568307
+ 49.71u 0.054059
+ 49.715u 0.0514226
+ 49.72u 0.0489146
+ 49.725u 0.046529
+ 49.73u 0.0442598
+ 49.735u 0.0421012
+ 49.74u 0.0400479
+ 49.745u 0.0380948
+ 49.75u 0.0362369
+ 49.755u 0.0344696
+ 49.76u 0.0327885
+ 49.765u 0.0311894
+ 49.77u 0.0296682
+ 49.775u 0.0282213
+ 49.78u 0.0268449
+ 49.785u 0.0255357
+ 49.79u 0.0242903
+ 49.795u 0.0231056
+ 49.8u 0.0219788
+ 49.805u 0.0209068
+ 49.81u 0.0198872
+ 49.815u 0.0189173
+ 49.82u 0.0179947
+ 49.825u 0.0171171
+ 49.83u 0.0162823
+ 49.835u 0.0154882
+ 49.84u 0.0147328
+ 49.845u 0.0140143
+ 49.85u 0.0133308
+ 49.855u 0.0126806
+ 49.86u 0.0120622
+ 49.865u 0.0114739
+ 49.87u 0.0109143
+ 49.875u 0.010382
+ 49.88u 0.0098757
+ 49.885u 0.00939405
+ 49.89u 0.0089359
+ 49.895u 0.00850009
+ 49.9u 0.00808554
+ 49.905u 0.0076912
+ 49.91u 0.0073161
+ 49.915u 0.00695929
+ 49.92u 0.00661988
+ 49.925u 0.00629702
+ 49.93u 0.00598991
+ 49.935u 0.00569778
+ 49.94u 0.0054199
+ 49.945u 0.00515557
+ 49.95u 0.00490413
+ 49.955u 0.00466495
+ 49.96u 0.00443744
+ 49.965u 0.00422102
+ 49.97u 0.00401516
+ 49.975u 0.00381934
+ 49.98u 0.00363307
+ 49.985u 0.00345588
+ 49.99u 0.00328733
+ 49.995u 0.00312701
+ 50u 0.0029745
+ 50.005u 0.00282943
+ 50.01u 0.00269144
+ 50.015u 0.00256018
+ 50.02u 0.00243532
+ 50.025u 0.00231654
+ 50.03u 0.00220357
+ 50.035u 0.0020961
+ 50.04u 0.00199387
+ 50.045u 0.00189663
+ 50.05u 0.00180413
+ 50.055u 0.00171614
+ 50.06u 0.00163244
+ 50.065u 0.00155283
+ 50.07u 0.00147709
+ 50.075u 0.00140506
+ 50.08u 0.00133653
+ 50.085u 0.00127135
+ 50.09u 0.00120934
+ 50.095u 0.00115036
+ 50.1u 0.00109426
+ 50.105u 0.00104089
+ 50.11u 0.000990126
+ 50.115u 0.000941837
+ 50.12u 0.000895903
+ 50.125u 0.000852209
+ 50.13u 0.000810647
+ 50.135u 0.000771111
+ 50.14u 0.000733503
+ 50.145u 0.00069773
+ 50.15u 0.000663701
+ 50.155u 0.000631332
+ 50.16u 0.000600542
+ 50.165u 0.000571253
+ 50.17u 0.000543393
+ 50.175u 0.000516891
+ 50.18u 0.000491682
+ 50.185u 0.000467702
+ 50.19u 0.000444892
+ 50.195u 0.000423195
+ 50.2u 0.000402555
+ 50.205u 0.000382922
+ 50.21u 0.000364247
+ 50.215u 0.000346482
+ 50.22u 0.000329584
+ 50.225u 0.00031351
+ 50.23u 0.00029822
+ 50.235u 0.000283676
+ 50.24u 0.000269841
+ 50.245u 0.00025668
+ 50.25u 0.000244162
+ 50.255u 0.000232254
+ 50.26u 0.000220927
+ 50.265u 0.000210152
+ 50.27u 0.000199903
+ 50.275u 0.000190154
+ 50.28u 0.00018088
+ 50.285u 0.000172058
+ 50.29u 0.000163667
+ 50.295u 0.000155685
+ 50.3u 0.000148092
+ 50.305u 0.000140869
+ 50.31u 0.000133999
+ 50.315u 0.000127464
+ 50.32u 0.000121247
+ 50.325u 0.000115334
+ 50.33u 0.000109709
+ 50.335u 0.000104359
+ 50.34u 9.92689e-05
+ 50.345u 9.44275e-05
+ 50.35u 8.98222e-05
+ 50.355u 8.54415e-05
+ 50.36u 8.12745e-05
+ 50.365u 7.73107e-05
+ 50.37u 7.35402e-05
+ 50.375u 6.99536e-05
+ 50.38u 6.65419e-05
+ 50.385u 6.32966e-05
+ 50.39u 6.02096e-05
+ 50.395u 5.72732e-05
+ 50.4u 5.44799e-05
+ 50.405u 5.18229e-05
+ 50.41u 4.92955e-05
+ 50.415u 4.68913e-05
+ 50.42u 4.46044e-05
+ 50.425u 4.2429e-05
+ 50.43u 4.03597e-05
+ 50.435u 3.83913e-05
+ 50.44u 3.6519e-05
+ 50.445u 3.47379e-05
+ 50.45u 3.30437e-05
+ 50.455u 3.14322e-05
+ 50.46u 2.98992e-05
+ 50.465u 2.8441e-05
+ 50.47u 2.70539e-05
+ 50.475u 2.57345e-05
+ 50.48u 2.44794e-05
+ 50.485u 2.32855e-05
+ 50.49u 2.21499e-05
+ 50.495u 2.10696e-05
+ 50.5u 2.0042e-05
+ 50.505u 1.90646e-05
+ 50.51u 1.81348e-05
+ 50.515u 1.72503e-05
+ 50.52u 1.6409e-05
+ 50.525u 1.56088e-05
+ 50.53u 1.48475e-05
+ 50.535u 1.41234e-05
+ 50.54u 1.34346e-05
+ 50.545u 1.27794e-05
+ 50.55u 1.21561e-05
+ 50.555u 1.15633e-05
+ 50.56u 1.09993e-05
+ 50.565u 1.04629e-05
+ 50.57u 9.95258e-06
+ 50.575u 9.46719e-06
+ 50.58u 9.00547e-06
+ 50.585u 8.56627e-06
+ 50.59u 8.14849e-06
+ 50.595u 7.75108e-06
+ 50.6u 7.37305e-06
+ 50.605u 7.01347e-06
+ 50.61u 6.67142e-06
+ 50.615u 6.34605e-06
+ 50.62u 6.03655e-06
+ 50.625u 5.74214e-06
+ 50.63u 5.46209e-06
+ 50.635u 5.1957e-06
+ 50.64u 4.94231e-06
+ 50.645u 4.70127e-06
+ 50.65u 4.47198e-06
+ 50.655u 4.25388e-06
+ 50.66u 4.04642e-06
+ 50.665u 3.84907e-06
+ 50.67u 3.66135e-06
+ 50.675u 3.48278e-06
+ 50.68u 3.31293e-06
+ 50.685u 3.15135e-06
+ 50.69u 2.99766e-06
+ 50.695u 2.85146e-06
+ 50.7u 2.7124e-06
+ 50.705u 2.58011e-06
+ 50.71u 2.45428e-06
+ 50.715u 2.33458e-06
+ 50.72u 2.22072e-06
+ 50.725u 2.11242e-06
+ 50.73u 2.00939e-06
+ 50.735u 1.91139e-06
+ 50.74u 1.81817e-06
+ 50.745u 1.7295e-06
+ 50.75u 1.64515e-06
+ 50.755u 1.56492e-06
+ 50.76u 1.48859e-06
+ 50.765u 1.41599e-06
+ 50.77u 1.34694e-06
+ 50.775u 1.28124e-06
+ 50.78u 1.21876e-06
+ 50.785u 1.15932e-06
+ 50.79u 1.10278e-06
+ 50.795u 1.04899e-06
+ 50.8u 9.97834e-07
+ 50.805u 9.4917e-07
+ 50.81u 9.02878e-07
+ 50.815u 8.58844e-07
+ 50.82u 8.16958e-07
+ 50.825u 7.77114e-07
+ 50.83u 7.39214e-07
+ 50.835u 7.03162e-07
+ 50.84u 6.68868e-07
+ 50.845u 6.36247e-07
+ 50.85u 6.05217e-07
+ 50.855u 5.757e-07
+ 50.86u 5.47623e-07
+ 50.865u 5.20915e-07
+ 50.87u 4.9551e-07
+ 50.875u 4.71344e-07
+ 50.88u 4.48356e-07
+ 50.885u 4.26489e-07
+ 50.89u 4.05689e-07
+ 50.895u 3.85904e-07
+ 50.9u 0
+ 52.4u 0
+ 53.4u 0.9
+ 58.4u 0.9
+ 58.405u 0.85616
+ 58.41u 0.814456
+ 58.415u 0.774784
+ 58.42u 0.737044
+ 58.425u 0.701142
+ 58.43u 0.666989
+ 58.435u 0.634499
+ 58.4399u 0.603593
+ 58.4449u 0.574191
+ 58.4499u 0.546222
+ 58.4549u 0.519615
+ 58.4599u 0.494304
+ 58.4649u 0.470227
+ 58.4699u 0.447322
+ 58.4749u 0.425532
+ 58.4799u 0.404804
+ 58.4849u 0.385086
+ 58.4899u 0.366328
+ 58.4949u 0.348484
+ 58.4999u 0.331509
+ 58.5049u 0.315361
+ 58.5099u 0.3
+ 58.5199u 1.2
+ 61.5199u 1.2
+ 62.5199u 0.9
+ 66.5199u 0.9
+ 66.5249u 0.85616
+ 66.5298u 0.814456
+ 66.5348u 0.774784
+ 66.5398u 0.737044
+ 66.5448u 0.701142
+ 66.5498u 0.666989
+ 66.5548u 0.634499
+ 66.5598u 0.603593
+ 66.5648u 0.574191
+ 66.5698u 0.546222
+ 66.5748u 0.519615
+ 66.5798u 0.494304
+ 66.5848u 0.470227
+ 66.5898u 0.447322
+ 66.5948u 0.425532
+ 66.5998u 0.404804
+ 66.6048u 0.385086
+ 66.6097u 0.366328
+ 66.6147u 0.348484
+ 66.6197u 0.331509
+ 66.6247u 0.315361
+ 66.6297u 0.3
+ 66.7297u 1.2
+ 69.7297u 1.2
+ 70.7297u 0.9
+ 74.7297u 0.9
+ 74.7347u 0.85616
+ 74.7397u 0.814456
+ 74.7447u 0.774784
+ 74.7497u 0.737044
+ 74.7547u 0.701142
+ 74.7597u 0.666989
+ 74.7647u 0.634499
+ 74.7697u 0.603593
+ 74.7747u 0.574191
+ 74.7797u 0.546222
+ 74.7847u 0.519615
+ 74.7896u 0.494304
+ 74.7946u 0.470227
+ 74.7996u 0.447322
+ 74.8046u 0.425532
+ 74.8096u 0.404804
+ 74.8146u 0.385086
+ 74.8196u 0.366328
+ 74.8246u 0.348484
+ 74.8296u 0.331509
+ 74.8346u 0.315361
+ 74.8396u 0.3
+ 74.8446u 0.285387
+ 74.8496u 0.271485
+ 74.8546u 0.258261
+ 74.8596u 0.245681
+ 74.8646u 0.233714
+ 74.8695u 0.22233
+ 74.8745u 0.2115
+ 74.8795u 0.201198
+ 74.8845u 0.191397
+ 74.8895u 0.182074
+ 74.8945u 0.173205
+ 74.8995u 0.164768
+ 74.9045u 0.156742
+ 74.9095u 0.149107
+ 74.9145u 0.141844
+ 74.9195u 0.134935
+ 74.9245u 0.128362
+ 74.9295u 0.122109
+ 74.9345u 0.116161
+ 74.9395u 0.110503
+ 74.9445u 0.10512
+ 74.9494u 0.1
+ 74.9594u 1.2
+ 77.9594u 1.2
+ 78.9594u 0.9
+ 82.9594u 0.9
+ 82.9644u 0.85616
+ 82.9694u 0.814456
+ 82.9744u 0.774784
+ 82.9794u 0.737044
+ 82.9844u 0.701142
+ 82.9894u 0.666989
+ 82.9944u 0.634499
+ 82.9994u 0.603593
+ 83.0044u 0.574191
+ 83.0094u 0.546222
+ 83.0144u 0.519615
+ 83.0194u 0.494304
+ 83.0244u 0.470227
+ 83.0294u 0.447322
+ 83.0344u 0.425532
+ 83.0393u 0.404804
+ 83.0443u 0.385086
+ 83.0493u 0.366328
+ 83.0543u 0.348484
+ 83.0593u 0.331509
+ 83.0643u 0.315361
+ 83.0693u 0.3
+ 83.0743u 0.285387
+ 83.0793u 0.271485
+ 83.0843u 0.258261
+ 83.0893u 0.245681
+ 83.0943u 0.233714
+ 83.0993u 0.22233
+ 83.1043u 0.2115
+ 83.1093u 0.201198
+ 83.1142u 0.191397
+ 83.1192u 0.182074
+ 83.1242u 0.173205
+ 83.1292u 0.164768
+ 83.1342u 0.156742
+ 83.1392u 0.149107
+ 83.1442u 0.141844
+ 83.1492u 0.134935
+ 83.1542u 0.128362
+ 83.1592u 0.122109
+ 83.1642u 0.116161
+ 83.1692u 0.110503
+ 83.1742u 0.10512
+ 83.1792u 0.1
+ 83.2792u 1.2
+ 86.2792u 1.2
+ 87.2792u 0.9
+ 91.2792u 0.9
+ 91.2842u 0.856106
+ 91.2892u 0.814354
+ 91.2942u 0.774637
+ 91.2992u 0.736858
+ 91.3042u 0.700921
+ 91.3092u 0.666736
+ 91.3142u 0.634219
+ 91.3192u 0.603288
+ 91.3242u 0.573865
+ 91.3292u 0.545878
+ 91.3342u 0.519255
+ 91.3392u 0.49393
+ 91.3442u 0.469841
+ 91.3492u 0.446927
+ 91.3542u 0.42513
+ 91.3592u 0.404396
+ 91.3642u 0.384673
+ 91.3692u 0.365913
+ 91.3742u 0.348067
+ 91.3792u 0.331091
+ 91.3842u 0.314944
+ 91.3892u 0.299584
+ 91.3942u 0.284973
+ 91.3992u 0.271075
+ 91.4042u 0.257854
+ 91.4092u 0.245279
+ 91.4142u 0.233316
+ 91.4192u 0.221937
+ 91.4242u 0.211113
+ 91.4292u 0.200817
+ 91.4342u 0.191023
+ 91.4392u 0.181707
+ 91.4442u 0.172845
+ 91.4492u 0.164415
+ 91.4542u 0.156397
+ 91.4592u 0.148769
+ 91.4642u 0.141513
+ 91.4692u 0.134612
+ 91.4742u 0.128047
+ 91.4792u 0.121802
+ 91.4842u 0.115861
+ 91.4892u 0.110211
+ 91.4942u 0.104836
+ 91.4992u 0.0997228
+ 91.5042u 0.0948593
+ 91.5092u 0.090233
+ 91.5142u 0.0858322
+ 91.5192u 0.0816462
+ 91.5242u 0.0776642
+ 91.5292u 0.0738765
+ 91.5342u 0.0702735
+ 91.5392u 0.0668462
+ 91.5442u 0.0635861
+ 91.5492u 0.060485
+ 91.5542u 0.0575351
+ 91.5592u 0.0547291
+ 91.5642u 0.0520599
+ 91.5692u 0.0495209
+ 91.5742u 0.0471057
+ 91.5792u 0.0448084
+ 91.5842u 0.042623
+ 91.5892u 0.0405443
+ 91.5942u 0.0385669
+ 91.5992u 0.036686
+ 91.6042u 0.0348968
+ 91.6092u 0.0331949
+ 91.6142u 0.0315759
+ 91.6192u 0.0300359
+ 91.6242u 0.0285711
+ 91.6292u 0.0271776
+ 91.6342u 0.0258522
+ 91.6392u 0.0245914
+ 91.6442u 0.023392
+ 91.6492u 0.0222512
+ 91.6542u 0.021166
+ 91.6592u 0.0201337
+ 91.6642u 0.0191518
+ 91.6692u 0.0182177
+ 91.6742u 0.0173292
+ 91.6792u 0.0164841
+ 91.6842u 0.0156801
+ 91.6892u 0.0149154
+ 91.6942u 0.014188
+ 91.6992u 0.013496
+ 91.7042u 0.0128378
+ 91.7092u 0.0122117
+ 91.7142u 0.0116161
+ 91.7192u 0.0110496
+ 91.7242u 0.0105107
+ 91.7292u 0.0099981
+ 91.7342u 0.00951048
+ 91.7392u 0.00904665
+ 91.7442u 0.00860544
+ 91.7492u 0.00818575
+ 91.7542u 0.00778653
+ 91.7592u 0.00740677
+ 91.7642u 0.00704554
+ 91.7692u 0.00670192
+ 91.7742u 0.00637507
+ 91.7792u 0.00606415
+ 91.7842u 0.0057684
+ 91.7892u 0.00548707
+ 91.7942u 0.00521946
+ 91.7992u 0.00496491
+ 91.8042u 0.00472277
+ 91.8092u 0.00449243
+ 91.8142u 0.00427334
+ 91.8192u 0.00406492
+ 91.8242u 0.00386667
+ 91.8292u 0.00367809
+ 91.8342u 0.00349871
+ 91.8392u 0.00332808
+ 91.8442u 0.00316577
+ 91.8492u 0.00301137
+ 91.8542u 0.0028645
+ 91.8592u 0.0027248
+ 91.8642u 0.00259191
+ 91.8692u 0.0024655
+ 91.8742u 0.00234526
+ 91.8792u 0.00223088
+ 91.8842u 0.00212208
+ 91.8892u 0.00201858
+ 91.8942u 0.00192013
+ 91.8992u 0.00182649
+ 91.9042u 0.00173741
+ 91.9092u 0.00165267
+ 91.9142u 0.00157207
+ 91.9192u 0.0014954
+ 91.9242u 0.00142247
+ 91.9292u 0.0013531
+ 91.9342u 0.0012871
+ 91.9392u 0.00122433
+ 91.9442u 0.00116462
+ 91.9492u 0.00110782
+ 91.9542u 0.00105379
+ 91.9592u 0.0010024
+ 91.9642u 0.00095351
+ 91.9692u 0.000907007
+ 91.9742u 0.000862772
+ 91.9792u 0.000820694
+ 91.9842u 0.000780668
+ 91.9892u 0.000742594
+ 91.9942u 0.000706378
+ 91.9992u 0.000671927
+ 92.0042u 0.000639157
+ 92.0092u 0.000607985
+ 92.0142u 0.000578333
+ 92.0192u 0.000550127
+ 92.0242u 0.000523297
+ 92.0292u 0.000497776
+ 92.0342u 0.000473499
+ 92.0392u 0.000450406
+ 92.0442u 0.00042844
+ 92.0492u 0.000407544
+ 92.0542u 0.000387668
+ 92.0592u 0.000368761
+ 92.0642u 0.000350777
+ 92.0692u 0.000333669
+ 92.0742u 0.000317396
+ 92.0792u 0.000301916
+ 92.0842u 0.000287192
+ 92.0892u 0.000273185
+ 92.0942u 0.000259862
+ 92.0992u 0.000247188
+ 92.1042u 0.000235133
+ 92.1092u 0.000223665
+ 92.1142u 0.000212757
+ 92.1192u 0.000202381
+ 92.1242u 0.00019251
+ 92.1292u 0.000183122
+ 92.1342u 0.000174191
+ 92.1392u 0.000165695
+ 92.1442u 0.000157614
+ 92.1492u 0.000149927
+ 92.1542u 0.000142615
+ 92.1592u 0.00013566
+ 92.1642u 0.000129044
+ 92.1692u 0.00012275
+ 92.1742u 0.000116763
+ 92.1792u 0.000111069
+ 92.1842u 0.000105652
+ 92.1892u 0.000100499
+ 92.1942u 9.55978e-05
+ 92.1992u 9.09355e-05
+ 92.2042u 8.65005e-05
+ 92.2092u 8.22818e-05
+ 92.2142u 7.82689e-05
+ 92.2192u 7.44517e-05
+ 92.2242u 7.08206e-05
+ 92.2292u 6.73666e-05
+ 92.2342u 6.40811e-05
+ 92.2392u 6.09559e-05
+ 92.2442u 5.7983e-05
+ 92.2492u 5.51551e-05
+ 92.2542u 5.24652e-05
+ 92.2592u 4.99064e-05
+ 92.2642u 4.74725e-05
+ 92.2692u 4.51572e-05
+ 92.2742u 4.29549e-05
+ 92.2792u 4.08599e-05
+ 92.2842u 3.88672e-05
+ 92.2892u 3.69716e-05
+ 92.2942u 3.51685e-05
+ 92.2992u 3.34533e-05
+ 92.3042u 3.18218e-05
+ 92.3092u 3.02698e-05
+ 92.3142u 2.87935e-05
+ 92.3192u 2.73892e-05
+ 92.3242u 2.60534e-05
+ 92.3292u 2.47828e-05
+ 92.3342u 2.35741e-05
+ 92.3392u 2.24244e-05
+ 92.3442u 2.13308e-05
+ 92.3492u 2.02904e-05
+ 92.3542u 1.93009e-05
+ 92.3592u 1.83596e-05
+ 92.3642u 1.74641e-05
+ 92.3692u 1.66124e-05
+ 92.3742u 1.58022e-05
+ 92.3792u 1.50315e-05
+ 92.3842u 1.42984e-05
+ 92.3892u 1.36011e-05
+ 92.3942u 1.29378e-05
+ 92.3992u 1.23068e-05
+ 92.4042u 1.17066e-05
+ 92.4092u 1.11356e-05
+ 92.4142u 1.05925e-05
+ 92.4192u 1.00759e-05
+ 92.4242u 9.58453e-06
+ 92.4292u 9.11708e-06
+ 92.4342u 8.67244e-06
+ 92.4392u 8.24948e-06
+ 92.4442u 7.84715e-06
+ 92.4492u 7.46444e-06
+ 92.4542u 7.10039e-06
+ 92.4592u 6.7541e-06
+ 92.4642u 6.4247e-06
+ 92.4692u 6.11136e-06
+ 92.4742u 5.81331e-06
+ 92.4792u 5.52979e-06
+ 92.4842u 5.2601e-06
+ 92.4892u 5.00356e-06
+ 92.4942u 4.75954e-06
+ 92.4992u 4.52741e-06
+ 92.5042u 4.30661e-06
+ 92.5092u 4.09657e-06
+ 92.5142u 3.89678e-06
+ 92.5192u 3.70673e-06
+ 92.5242u 3.52595e-06
+ 92.5292u 3.35399e-06
+ 92.5342u 3.19041e-06
+ 92.5392u 3.03481e-06
+ 92.5442u 2.8868e-06
+ 92.5492u 2.74601e-06
+ 92.5542u 2.61209e-06
+ 92.5592u 2.4847e-06
+ 92.5642u 2.36352e-06
+ 92.5692u 2.24825e-06
+ 92.5742u 2.1386e-06
+ 92.5792u 2.0343e-06
+ 92.5842u 1.93508e-06
+ 92.5892u 1.84071e-06
+ 92.5942u 1.75094e-06
+ 92.5992u 1.66554e-06
+ 92.6042u 1.58431e-06
+ 92.6092u 1.50704e-06
+ 92.6142u 1.43354e-06
+ 92.6192u 1.36363e-06
+ 92.6242u 1.29712e-06
+ 92.6292u 1.23386e-06
+ 92.6342u 1.17369e-06
+ 92.6392u 1.11645e-06
+ 92.6442u 1.062e-06
+ 92.6492u 1.0102e-06
+ 92.6542u 9.60934e-07
+ 92.6592u 9.14068e-07
+ 92.6642u 8.69489e-07
+ 92.6692u 8.27083e-07
+ 92.6742u 7.86746e-07
+ 92.6792u 7.48376e-07
+ 92.6842u 7.11877e-07
+ 92.6892u 6.77158e-07
+ 92.6942u 6.44133e-07
+ 92.6992u 6.12718e-07
+ 92.7042u 5.82836e-07
+ 92.7092u 5.5441e-07
+ 92.7142u 5.27372e-07
+ 92.7192u 5.01651e-07
+ 92.7242u 4.77186e-07
+ 92.7292u 4.53913e-07
+ 92.7342u 4.31775e-07
+ 92.7392u 4.10717e-07
+ 92.7442u 3.90686e-07
+ 92.7492u 3.71632e-07
+ 92.7542u 3.53508e-07
+ 92.7592u 3.36267e-07
+ 92.7642u 3.19867e-07
+ 92.7692u 3.04267e-07
+ 92.7742u 2.89428e-07
+ 92.7792u 0
+ 94.2792u 0
+ 194.279u 1.2
+ 294.279u 0
+ 296.279u 0
+ 297.279u 1
+ 322.279u 1
+ )
xdut RFP RFN BAND vdc pgood 0 crobis
Cload pgood 0 50f

.control
save v(vdc) v(pgood) i(vdc)
tran 1n 322.279u 0 20n
let vd = v(vdc)
let asrt = (v(pgood) gt 0.5*vd) and (vd ge 0.2)
let rising = (time ge 0 and time le 1e-08) or (time ge 9e-06 and time le 9.1e-06) or (time ge 1.71e-05 and time le 1.74e-05) or (time ge 2.54e-05 and time le 2.64e-05) or (time ge 3.44e-05 and time le 4.44e-05) or (time ge 5.24e-05 and time le 5.34e-05) or (time ge 5.85099e-05 and time le 5.85199e-05) or (time ge 6.66297e-05 and time le 6.67297e-05) or (time ge 7.49494e-05 and time le 7.49594e-05) or (time ge 8.31792e-05 and time le 8.32792e-05) or (time ge 9.42792e-05 and time le 0.000194279) or (time ge 0.000296279 and time le 0.000297279)
* early_v: the lowest VDC at which PGOOD is asserted on any rising ramp (10 V where never)
let early = asrt*rising*vd + (1 - asrt*rising)*10
let early_v = vecmin(early)
* slow ramp: first assertion and release, judged where VDC >= 0.2 V; t_rel: release in the first decay
let t_rise = -1
let t_fall = -1
let t_rel = -1
meas tran t_rise when v(pgood)=0.5*v(vdc) rise=1 from=110.946u to=194.279u
meas tran t_fall when v(pgood)=0.5*v(vdc) fall=1 from=194.279u to=277.613u
meas tran t_rel when v(pgood)=0.5*v(vdc) fall=1 from=6u to=6.17918u
* a failed measure keeps its old value: each one starts from an impossible value and is checked
let i_por = 1
meas tran i_por avg i(vdc) from=317.279u to=322.279u
if t_rise > 0
  meas tran rise_v find v(vdc) at=$&t_rise
  print rise_v
else
  echo "pgood: no assertion on the slow ramp"
end
if t_fall > 0
  meas tran fall_v find v(vdc) at=$&t_fall
  print fall_v
else
  echo "pgood: no release on the slow ramp"
end
if t_rise > 0
  if t_fall > 0
    let hyst_v = rise_v - fall_v
    print hyst_v
  end
end
print early_v
if t_rel > 0
  meas tran v_rel find v(vdc) at=$&t_rel
  if t_fall > 0
    let release_lag_v = fall_v - v_rel
    print release_lag_v
  end
else
  echo "pgood: no release in the first decay"
end
if i_por < 0
  let i_vdc_na = -1e9*i_por
  print i_vdc_na
else
  echo "pgood: no current at 1.0 V"
end
.endc
.end
