# Power-up glitch of the drawn quad

While por_n holds the clear, every flop of quad keeps s1 high and its output
inverter keeps o1 (o2) low, so CLK_I and CLK_Q stay low. With the clock held
low, s1 is pulled up only by the slave keeper's two minimum pfets in series,
one of them gated by the latch output ql, which itself falls late on 29 fF of
drawn cross-connect. At ff, 125 C and 1.71 V the whole divider is in weak
inversion until the supply reaches about 0.7 V, and s1 then sits at 0.6 to
0.7 of VDD with 11 fF of drawn wire. The output inverter and both buffers
amplify that, and CLK_I rose to 0.62 of VDD with VDD at 0.75 V, one early
pulse by `quad_gate`'s count (`make crossing-blocks` on commit 3f04bd8, the
case ff_hot_low of doc/crossings.md). The schematic stayed under half of VDD,
and every sign-off corner counts no pulse.

Strengthening the pull-up of s1 loads s1 or the cross-connect, which carry the
output edges and the Johnson pair's timing, so the first two attempts moved
rows that had little margin. The third holds the output inverter's node low
with the clear itself, off every timing path.

## Attempts

| Record | Design | Result |
|---|---|---|
| [quad_powerup_1.md](quad_powerup_1.md) | slave keeper at 2 units | glitch 0.34 of VDD; `quad_short_pulse` 0.436 at ss_cold, or `duty_q` 51.64 % at ss_hot |
| [quad_powerup_2.md](quad_powerup_2.md) | clear pull-up on s1 | no glitch; one of 30 samples at ss_hot divided by 5 |
| [quad_powerup_3.md](quad_powerup_3.md) | output clamp on the clear, master pfet at 2x (kept) | no glitch; every quad row held |

The case is now a corner of the row `quad_early_pulses` (`ff_hot_low`).
