# Power-on reset release with two crossings at once

The release is set where MND's drain current at d = k VDD equals the current
of the poly pull-up RPU, about (1 - a) VDD / RPU with s at a VDD. The divider
is a ratio of one resistor type, so only RPU's absolute value moves the trip
current. MND is biased near its zero-temperature-coefficient point, which
lies in strong inversion (about 0.4 V of overdrive), so its Vgs moves by half
its overdrive for each e-fold of current. Between the low and the high
resistor corner (1700 and 2300 ohm/sq, a factor 1.35) the release moved by
about 60 mV at -40 C and 120-150 mV at 125 C, as far as the process skews
move it. With ff devices at 125 C, 1.89 V and high-corner resistors and
capacitors both effects lower the release, and it fell to 1.165-1.197 V over
30 samples (`signoff sim signoff/troughtrack.toml por_ramp --corner
ff_cold_rc_high`, its 125 C runs, commit 3f04bd8), under the 1.2 V of
`por_release`.

Every poly resistor of the kit moves about 15 % with the corner, and the well
and diffusion resistors move differently but carry large temperature
coefficients, so no mix of types cancels the dependence. A current that does
not follow RPU needs a reference (a bandgap-referred detector), and a
detector in weak inversion would follow RPU less but lose the temperature
compensation. The attempts below kept the detector and narrowed the spread
that the process and temperature add to the resistor corner.

## Attempts

Nominal releases (V) on a 10 us ramp from hand runs of `bench/por_ramp.sp` with
the kit's sections and the resistor corner swapped, as `bench/crossing_blocks.py`
builds them.

| Case | former | [1](por_double_1.md) | [2](por_double_2.md) | [3](por_double_3.md) (kept) |
|---|---|---|---|---|
| tt, 27 C | 1.322 | 1.356 | 1.352 | 1.361 |
| ss_hot (125 C) | 1.329 | 1.356 | 1.352 | 1.351 |
| ff_cold (-40 C) | 1.325 | 1.362 | 1.358 | 1.369 |
| ss, 125 C, low R | 1.484 | 1.498 | 1.496 | 1.504 |
| ff, -40 C, high R | 1.267 | 1.305 | 1.300 | 1.307 |
| ff, 125 C, 1.89 V, high R | 1.177 | 1.254 | 1.254 | 1.244 |
| `quad_gate` release at ss_hot (before 420 ns) | 388 ns | 467 ns | 436 ns | 397 ns |

The case is now a corner of the row `por_release_rc` (`ff_hot_rc_high`).
