# Comparator noise: transient S-curve check

The comparator noise bench (`comparator_noise`) estimates the input-referred noise from `.noise`
runs, because ngspice has no periodic noise analysis. It adds three terms: the input pair's noise
integrated up to 1/(2 t_int), the latch devices' noise over the regeneration band, and the kT/C of
the released nodes, the last two referred to the input through the integration gain. The pair term
rests on one assumption, that the comparator weighs its input like an ideal integrator over
t_int, whose noise bandwidth is 1/(2 t_int).

The S-curve check tests that assumption with a transient. We take the pair's input density from
the noise bench itself at tt_27C_1v80 and 0 V common mode, and replace it by white noise of the
same rms over 1/(2 t_int). That noise is applied as a seeded Gaussian source (`trrandom`, held for
t_int/20) between the top plate and the comparator's positive input, so that the 200 ohm source
and the top plate do not filter it. The comparator then decides 300 times at each of seven input
offsets, from -2 to +2 times the expected sigma, and a probit fit of the share of high decisions
against offset gives the sigma of the S-curve. If the bandwidth assumption holds, that sigma
equals `noise_pair_mv`.

The check says nothing about the reset and latch terms. A transient carries no device noise, so
only the injected input noise moves the decisions. It also runs at one corner and one common mode,
without mismatch.

## Running it

`make scurve` netlists the cells and runs `benches/comparator_scurve.py`, which builds its own
decks with the kit's tt models (no signoff header) and works in `build/scurve/`. It takes about
20 minutes on two ngspice processes and is not part of CI. The fit is in `sundial/scurve.py`.

## Result

`make scurve` on 2026-12-20, with the stacked-tail comparator, at tt_27C_1v80 and 0 V:

| Quantity | Value |
|---|---|
| t_int from the noise bench | 0.513 ns |
| Injected density (white, rms equal to the pair term) | 4.22 nV/sqrt(Hz) |
| Pair term of the estimate (`noise_pair_mv`) | 0.132 mV |
| S-curve sigma from the fit | 0.153 mV, standard error 0.006 mV |
| S-curve centre | 0.007 mV |
| Ratio of S-curve sigma to pair term | 1.16 |

| Offset (mV) | High decisions of 300 |
|---|---|
| -0.264 | 13 |
| -0.158 | 41 |
| -0.079 | 79 |
| 0 | 153 |
| +0.079 | 197 |
| +0.158 | 259 |
| +0.264 | 283 |

The transient lets through about 16% more input noise than the estimate, about four standard
errors of the fit, so the difference is real. The comparator's noise bandwidth is therefore
about 1.35 times 1/(2 t_int). We read this as the pair's weighting being heaviest just after the
clock edge, while the pair is still in saturation, and falling as it enters triode before the
latch turns on, so the effective window is shorter than t_int. At this point the pair term is
the smallest of the three, and raising it by 16% moves the total from 0.459 mV to 0.466 mV. The
estimate is still low by that amount, and the same factor should be assumed at the other corners
and common modes until they are checked.
