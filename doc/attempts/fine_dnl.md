# Fine-code DNL of the DCO

The row `fine_dnl` asks that every fine step lie within 0 to 2 LSB of its band
(DNL within 1 LSB) over every bit alone and every carry 2^k - 1 -> 2^k at bands
0, 8, 15, 23 and 31, at tt, ss_hot and ff_cold. The settled DCO meets the
sign of every step (`fine_monotonic`, 0 at three corners) but not the DNL.

Fine bits 4 to 9 are whole fine units, one unit a node at most, so their ratios
are exact by replication. A unit on one node is worth 16 LSB, so bits 0 to 3
must be fractions of a unit, and each of the three attempts failed on those fractions.
Their worth moves with the band against that of a whole unit, so the carry into
bit 4 and every carry above it spreads with the band.

## Attempts

| Record | Design | Result |
|---|---|---|
| [fine_dnl_1.md](fine_dnl_1.md) | short units with long data and enable devices | a wrong-sign step at band 31 (bit 0 about -2 LSB) |
| [fine_dnl_2.md](fine_dnl_2.md) | width steps of one device | worth moved 15 % over the corners against a unit |
| [fine_dnl_3.md](fine_dnl_3.md) | swapped stacks (the settled DCO) | 1.48, 2.25 and 1.88 LSB at tt, ss_hot and ff_cold |

## Why a trim does not reach the row

The bit worths of the settled DCO were fitted with a scale for each of bits 0 to
8, and every carry was predicted from the measured worths and the measured
interaction of the bits. The best scales leave a worst DNL of 1.29 LSB at
ss_hot, and 1.09 LSB at tt and ff_cold together. At ss_hot the carry into bit 4
needs bits 0 to 3 below 0.98 of their present worth at band 0 and above 1.05
at band 31, so no static size satisfies both ends.

A fraction of a unit that tracks a whole unit over the band needs the same
device, edge and node as the unit. That can be had only by making the unit
itself smaller than 16 LSB a node, which multiplies the fine devices on every
node and the fine capacitance beyond the node budget, or by dithering the low
bits in the loop logic.
