# Power-up glitch of the drawn quad, design 1: the slave keeper at 2 units

The case and the other attempts are in [quad_powerup.md](quad_powerup.md).

The slave keeper's two pfets (KS1 and KS2, which hold s1 high while the clock
is low) were widened to 2 units, so that s1 follows VDD in the ramp. In every
flop this lowered the glitch on CLK_I at ff, 125 C, 1.71 V to 0.34 of VDD,
under the half of VDD at which `quad_gate` counts a pulse, but the shortest
pulse while en toggles fell to 0.436 of an output period at ss, -40 C,
1.71 V, under the 0.45 of `quad_short_pulse`. With the wider keeper in the
Johnson pair's flops alone, the 3-sigma duty cycle of CLK_Q at ss_hot rose
to 51.64 %, over the 51.5 % of `duty_q`.

The runs were `make crossing-blocks` and `signoff sim signoff/troughtrack.toml
quad_mc` at the five corners, on a copy of the tree with each trial drawing,
before commit 26b404c (doc/failures.md, "A glitch on CLK_I in the supply ramp
at ff, 125 C, 1.71 V"). No commit holds the trial drawings.
