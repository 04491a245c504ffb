# Fine-code DNL of the DCO

The row `fine_dnl` asks that every fine step lie within 0 to 2 LSB of its band
(DNL within 1 LSB) over every bit alone and every carry 2^k - 1 -> 2^k at bands
0, 8, 15, 23 and 31, at tt, ss_hot and ff_cold. The settled DCO meets the
sign of every step (`fine_monotonic`, 0 at three corners) but not the DNL.

Fine bits 4 to 9 are whole fine units, one unit a node at most, so their ratios
are exact by replication. A unit on one node is worth 16 LSB, so bits 0 to 3
must be fractions of a unit, and every design below failed on those fractions.
Their worth moves with the band against that of a whole unit, so the carry into
bit 4 and every carry above it spreads with the band.

## Design 1: short units with long data and enable devices

Bits 0 and 1 were the fine unit with one current device and longer data and
enable devices (l = 1.7 and 0.55 um), trimmed at ss_hot band 0. Bit 0 was +1 LSB
at band 0 and about -2 LSB at band 31, a wrong-sign step, because the long
devices' channel charge is switched onto the ring node when the unit is enabled
and at the top band that load outweighs the unit's current
(`signoff sim signoff/troughtrack.toml dco_tune --corner ss_hot`, DCO of the
first round).

## Design 2: width steps of one device

Each of bits 0 to 3 swapped a wider fine unit (w = 0.44 to 0.635 um) in for a
minimum one on one node, so the load stayed and only the width difference
counted, about 0.026 um a LSB. The worth of such a width step moved by 15 %
over the corners against a whole unit, which is 2 LSB on bit 3 alone, so the
design was replaced. The figures of its `dco_tune` runs were not kept.

## Design 3: swapped stacks (the settled DCO)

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
