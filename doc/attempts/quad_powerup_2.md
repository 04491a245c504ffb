# Power-up glitch of the drawn quad, design 2: a clear pull-up on s1

The case and the other attempts are in [quad_powerup.md](quad_powerup.md).

A pfet from VDD to s1, gated by the clear, pulled s1 up in the ramp whatever
the keeper did, and removed the early pulse at ff, 125 C, 1.71 V. Its drain
added one more device on s1, and with the slave NOR's single-unit pull-down
then in place one of 30 mismatch samples at ss_hot divided by 5 in `quad_mc`
(duty 40.4 %, I/Q spacing 72 deg): the cross-connect l1 fell too late for
flop 2's master. The NOR's pull-down went to 2 units for that reason
(doc/failures.md, "The cross-connect's slow fall dropped a clock cycle"), and
the pull-up was not kept.

The runs were `make crossing-blocks` and `signoff sim signoff/troughtrack.toml
quad_mc` at ss_hot, on a copy of the tree with the trial drawing, before
commit 26b404c. No commit holds the trial drawing, and the note gives no
figure for the glitch.
