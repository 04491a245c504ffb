# Power-up glitch of the drawn quad, design 3: an output clamp on the clear (kept)

The case and the other attempts are in [quad_powerup.md](quad_powerup.md).

A minimum nfet (XOC) from the flop's output node qo to VSS, gated by rst,
holds o1 and o2 low whenever the clear is on, whatever s1 does. In the ramp
rst follows VDD within a few percent, so the clamp is well on while the
output inverter's pfet, with s1 only 0.1 to 0.2 V below VDD, is not. In use
rst is low and the clamp adds only its drain to qo. Its rst track now runs
the length of each flop, and rst carries 36 fF of wire against 24 fF.

With the clamp alone every quad row held at the sign-off corners, but at
ss, -40 C, 1.71 V the longer tracks (d1 +2 fF, l1 +1 fF) delayed the first
cross-connect rise after en, and flop 2's master closed with m1 at 0.86 V, so
q missed an edge and `quad_mc` found no figure there (m1 had reached 1.0 V in
the former drawing). The master gate's pfet, which passes the rising data,
went from 0.42 to 0.84 um. It sits off the output path, so the duty cycle and
I/Q spacing barely move, and at ss_cold the shortest pulse rose from 0.457 to
0.497 of a period as well.

## Figures

On the drawing and extraction of this design (`make layout`), 2026-12-21.
`quad_mc` is `signoff sim signoff/troughtrack.toml quad_mc --corner
tt,ss_hot,ff_cold,sf_cold,fs_cold -j 1`, 30 samples, the 3-sigma bounds.
`quad_gate` ran with the power-on reset of doc/attempts/por_double_3.md.

| Row | tt | ss_hot | ff_cold | sf_cold | fs_cold | former drawing, worst |
|---|---|---|---|---|---|---|
| `duty_i` | 49.54-50.40 % | 49.60-51.07 % | 49.49-50.08 % | 49.02-49.98 % | 49.73-50.90 % | 48.89 % (sf_cold) |
| `duty_q` | 49.61-50.60 % | 49.72-51.19 % | 49.54-50.22 % | 49.04-50.26 % | 49.81-51.16 % | 51.39 % (ss_hot) |
| `iq_spacing` | 89.15-91.05 deg | 88.68-91.56 deg | 89.42-90.72 deg | 89.00-91.35 deg | 88.89-91.36 deg | 88.85 deg (ss_hot) |
| `out_edge` | 157.3 ps | 210.0 ps | 140.1 ps | 206.2 ps | 156.0 ps | 209.8 ps (ss_hot) |
| `quad_early_pulses` | 0 | 0 | 0 | | | 0 |
| `quad_short_pulse` | 0.4992 | 0.4961 | 0.4974 | | | 0.4965 (ss_hot) |

At ff_hot_low `quad_gate` counts no early pulse (0.4985 shortest pulse).
The I/Q spacing spreads more than in the former drawing at ss_hot and
sf_cold. A hand run of the 30 samples at sf_cold with the clamps' drains
moved off o1 and o2 gave the same spread to 0.001 deg, so it comes from the
new wiring and the new order of the samples' draws, not from the clamp. With
another seed (`--seed 2`) the clamp-only drawing gave 91.87 deg at sf_cold
against 91.44 deg for the former one.

`signoff run signoff/quad.toml` passes (DRC, LVS and `out_edge` on the
extraction).
