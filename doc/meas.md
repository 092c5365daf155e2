# crobis::meas: measuring from ngspice raw files

`meas/meas.tcl` (Tcl 8.6, no other package) reads ngspice raw files and measures the figures of
architecture.md "Definitions": delivered power over whole RF cycles with interpolated window edges
(review R11), PCE, VCR, and the steady-state and worst-case helpers. The benches load it with

```tcl
source meas/meas.tcl                 ;# or: lappend auto_path meas; package require crobis::meas
namespace import ::crobis::meas::*   ;# or call ::crobis::meas::power and so on
```

`package provide crobis::meas 1.0`, namespace `::crobis::meas`. Times are seconds, lists are Tcl
lists of doubles, and every error message names the command (and the file, for raw files).

## Commands

| command | returns |
|---|---|
| `readraw path ?names?` | dict: `path`, `title`, `names` (every vector in the file, lower case, as ngspice wrote them; the scale `time` first), `npoints`, `data` (name -> list of doubles). With `names`, `data` holds only those vectors and the scale. |
| `vec raw name` | the list of one vector; `v(x)` or `x`, `i(v1)` or `v1#branch`, any case. |
| `window t f ncycles ?tend?` | `{t0 t1}`: the last `ncycles` (a whole number >= 1) periods of `f` ending at `tend` (default: the last time point); an error if they don't fit in the data. |
| `mean t x t0 t1` | the time average of x over [t0, t1]: trapezoids over the non-uniform steps, the values at t0 and t1 interpolated linearly (edges are not snapped to samples). |
| `meanprod t a b t0 t1` | the time average of a*b, the product formed at every sample and at the interpolated edges (a and b interpolated separately there), then as `mean`. |
| `power t vp vn i t0 t1` | mean of (vp - vn) * i: the power delivered into a port whose current i flows in at the vp node. `vn` may be `{}` (ground). |
| `pce pout pin` | 100 * pout / pin (percent); an error for pin <= 0. |
| `vcr vdc vpeak` | 100 * vdc / vpeak (percent); an error for vpeak <= 0. |
| `peak t x t0 t1`, `minimum t x t0 t1` | max / min of x over [t0, t1], the edge values interpolated. |
| `cross t x level ?rise\|fall\|either? ?after?` | the first interpolated time >= `after` (default: the start) at which x crosses `level`; default direction `either`. **An empty string when it never does**: the caller decides whether that fails. A rise is a step with x(i) < level <= x(i+1), a fall x(i) > level >= x(i+1), so a signal that starts at the level has not crossed it. |
| `valueat t x time` | x at `time`, interpolated; an error outside the data. |
| `worst kind cases` | `{name value}` from the dict `cases` (name -> value): `min` gives the lowest (the worst of a figure with a lower limit), `max` the highest (upper limit). A tie goes to the first name in `lsort` order, so the dict's order doesn't matter. A non-number or nan is an error. |
| `drift t x t0a t1a t0b t1b` | mean over window b minus mean over window a (steady state, R4). |

`mean`, `meanprod`, `power`, `peak` and `minimum` need t0 < t1 inside the data and lists of equal
length; anything else is an error, never a clipped window.

## Raw files

- Binary (ngspice's default for `write`) and ascii (`set filetype=ascii`); the first plot of the
  file is read. Real data only: a complex file (an AC analysis) is refused with an error saying so.
- Errors naming the file: a missing file; a header without `No. Points` or `Variables` (or with no
  `Binary:`/`Values:` line); a truncated file, `readraw: FILE is truncated: K of N points`; a vector
  asked for that isn't there, listing the first ones that are.
- Speed, on this machine: 300,008 points x 8 vectors read in about 0.25 s binary (19 MB) and about
  4 s ascii (58 MB).
- ngspice: `write f.raw v(a) i(v1)` names the vectors `v(a)` and `i(v1)`; i(v1) is the current
  flowing into v1's + terminal through the source. So the power a source delivers is
  `-power t v(+) v(-) i(vsrc)`, and the usual way to measure a port is a 0 V ammeter in series,
  `Vam a b 0`: i(vam) flows in at node b.

## Front end

```
tclsh meas/measure.tcl power RAW --vp v(a) ?--vn v(b)? --i i(vam) --f 402e6 --cycles 20 ?--tend T?
p_w = 4.99999801e-05
tclsh meas/measure.tcl mean RAW --x v(out) --f 402e6 --cycles 20 ?--tend T?
mean = 0.5
```

The window is the last `--cycles` whole periods of `--f` ending at `--tend` (default: the last
point). Exit status 0 with the figure printed, 1 on a measuring error (stderr), 2 on a usage error.

## Tests

`tclsh tests/all.tcl` from the project root (an empty HOME is fine) runs `tests/meas.test`: it
runs the decks of `tests/cases/` with `ngspice -b`, one thread, in `build/tests/`, where the raw
files are written (never committed), and ends with the line `N passed, N failed`. Cases: a sine
into 10 kohm (50 uW within 0.1 %, whole cycles and edges between samples, binary and ascii, the
front end); swapped nodes, current sign and ports (a 90 % two-port); worst-case picks in either
order; truncated binary and ascii files and the other header errors; a sine into 10 kohm parallel
0.5 pF (50 uW within 0.2 % under a 12.6x reactive current; 20.25 cycles is about 10 % off); the
helpers on small lists; reading 300,000 points x 8 vectors in under 5 s. With ngspice missing or
a deck failing, the cases that need it fail; none is skipped.
