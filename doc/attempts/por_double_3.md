# Power-on reset, design 3: MND at 0.84/16 with half the pull-up (kept)

The cause and the other attempts are in [por_double.md](por_double.md).

MND is one 0.84/16 device, twice the former width at the same length, so its
zero-temperature-coefficient current doubles to about 1.2 uA, and RPU was
halved (183 to 91.5 um, 0.68 MOhm) to match. The top divider resistor went
from 32 to 38 um (k = 0.79). The wider device keeps the smaller process spread
of design 1 at 13.4 um2, and its gate delays `quad_gate`'s release by 9 ns at
ss_hot. Static power rises from 4.2 to 6.2 uW at tt, since RPU carries 2.8 uA
once released at 1.89 V.

## Figures

`signoff sim signoff/troughtrack.toml por_ramp --corner
tt,ss_hot,ff_cold,ss_hot_rc_low,ff_cold_rc_high -j 2`, 2026-12-21, 30 samples
at each temperature. Release in V, every sample:

| Corner | -40 C | 125 C | former, -40 C | former, 125 C |
|---|---|---|---|---|
| tt | 1.365-1.391 | 1.336-1.381 | 1.339-1.363 | 1.288-1.327 |
| ss_hot | 1.380-1.407 | 1.332-1.375 | 1.370-1.396 | 1.312-1.352 |
| ff_cold | 1.359-1.385 | 1.353-1.400 | 1.317-1.340 | 1.278-1.318 |
| ss_hot_rc_low | 1.449-1.478 | 1.479-1.532 | 1.445-1.471 | 1.463-1.512 |
| ff_cold_rc_high | 1.298-1.323 | 1.229-1.267 | 1.258-1.281 | 1.165-1.197 |

`por_droop` is 0 and `por_hold` at most 1.79 % at every corner. The margin to
1.55 V at ss_hot_rc_low falls from 38 to 18 mV, and the double crossing
(ff_cold_rc_high at 125 C) moves from 1.165 to 1.229 V.

`quad_gate` with this reset and the quad of doc/attempts/quad_powerup_3.md:
por_n releases at 354, 397 and 312 ns (tt, ss_hot, ff_cold), no early pulse,
shortest pulse 0.4992, 0.4961 and 0.4974.
