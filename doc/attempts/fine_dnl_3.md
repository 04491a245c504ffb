# Fine-code DNL, design 3: swapped stacks (the settled DCO)

The row `fine_dnl` asks that every fine step lie within 0 to 2 LSB of its band. The analysis and the other attempts are in [fine_dnl.md](fine_dnl.md).

Each of bits 0 to 3 enables a stack of minimum devices on node b1 and disables a
longer stack there (data device and three 0.6 um devices, enabled by the bit's
complement). The DC current ratios of such stacks hold within 2 % over the
corners, and no step has the wrong sign. On the ring's edges the stacks lose
worth against a unit as the band rises.

| Corner | worst DNL | worst step | bit 0 at band 0 | bit 0 at band 31 |
|---|---|---|---|---|
| tt | 1.48 LSB | 2.48 LSB (63 -> 64, band 31) | 1.43 LSB | 0.95 LSB |
| ss_hot | 2.25 LSB | 3.25 LSB (63 -> 64, band 31) | 1.28 LSB | 0.73 LSB |
| ff_cold | 1.88 LSB | 2.88 LSB (255 -> 256, band 15) | 1.40 LSB | 1.00 LSB |

Command: `signoff sim signoff/troughtrack.toml dco_tune --corner C` at
commit d750700, run time 1624 s (tt), 1586 s (ss_hot) and 1737 s (ff_cold).
