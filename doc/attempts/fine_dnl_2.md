# Fine-code DNL, design 2: width steps of one device

The row `fine_dnl` asks that every fine step lie within 0 to 2 LSB of its band. The analysis and the other attempts are in [fine_dnl.md](fine_dnl.md).

Each of bits 0 to 3 swapped a wider fine unit (w = 0.44 to 0.635 um) in for a
minimum one on one node, so the load stayed and only the width difference
counted, about 0.026 um a LSB. The worth of such a width step moved by 15 %
over the corners against a whole unit, which is 2 LSB on bit 3 alone, so the
design was replaced. The figures of its `dco_tune` runs were not kept.
