# Fine-code DNL, design 1: short units with long data and enable devices

The row `fine_dnl` asks that every fine step lie within 0 to 2 LSB of its band. The analysis and the other attempts are in [fine_dnl.md](fine_dnl.md).

Bits 0 and 1 were the fine unit with one current device and longer data and
enable devices (l = 1.7 and 0.55 um), trimmed at ss_hot band 0. Bit 0 was +1 LSB
at band 0 and about -2 LSB at band 31, a wrong-sign step, because the long
devices' channel charge is switched onto the ring node when the unit is enabled
and at the top band that load outweighs the unit's current
(`signoff sim signoff/troughtrack.toml dco_tune --corner ss_hot`, DCO of the
first round).
