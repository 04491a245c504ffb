# Power-on reset, design 2: design 1 with the divider halved

The cause and the other attempts are in [por_double.md](por_double.md).

The three divider resistors of design 1 were halved (17.5, 4.5 and 86 um), so
the divider node drove MND's gate through 0.13 MOhm, at 2.4 uA of divider
current at 1.89 V (static power 6.2 uW at tt, against 4.2). The releases
moved by under 5 mV, but in `quad_gate` por_n still released at 436 ns at
ss_hot, after the bench's 420 ns (379 ns at tt, 329 ns at ff_cold;
`signoff sim ... quad_gate --corner ss_hot,tt,ff_cold`), so the divider's
time constant was not the whole delay. Not kept, and no sample runs were
made.
