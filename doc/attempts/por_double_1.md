# Power-on reset, design 1: MND as two 0.84/16 devices in series

The cause and the other attempts are in [por_double.md](por_double.md).

MND kept its W/L (0.84/32 in all, as two 0.84/16 devices in series, since the
kit bins no longer nfet), so its zero-temperature-coefficient current stayed at
0.6 uA, and its area went from 6.7 to 27 um2. The top divider resistor went
from 32 to 35 um. At 0.84 um the threshold follows the process less at 125 C
than at 0.42 um, and the nominal release spread over the eleven cases fell
from 307 to 244 mV. A stack of two 0.42/8 devices gave 310 mV, so the width,
not the stacking, made the difference.

Every por_ramp row held at tt, ss_hot, ff_cold, ss_hot_rc_low and
ff_cold_rc_high with 30 samples (1.239-1.517 V, the double crossing
1.239-1.267 V; `signoff sim ... por_ramp --corner
tt,ss_hot,ff_cold,ss_hot_rc_low,ff_cold_rc_high`). The mismatch spread did
not shrink with the area, so other devices set it.

MND's 0.23 pF of gate delayed the trip in a fast ramp and the fall on a
brown-out. In `quad_gate`, whose supply ramps in
100 ns, por_n released at 467 ns at ss_hot, after the bench's 420 ns, so
`quad_early_pulses` had no figure there (`signoff sim ... quad_gate --corner
ss_hot,tt,ff_cold`: 402 ns at tt, 345 ns at ff_cold). Not kept.
