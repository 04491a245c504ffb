# Logic cells, attempt 4: a clock tree of clkbuf_8 without dummy loads

The budget, the count and the other attempts are in [logic_cells.md](logic_cells.md).

Synthesis, port buffers and timing-driven placement were left as the stock
flow has them, and only the clock tree was changed (`CTS_ARGS` in
`flow/config.mk`): sky130_fd_sc_hd__clkbuf_8 alone, clusters of up to 30 sinks
within 100 um, and no dummy loads. The tree fell from 78 cells to 18, and the
post-CTS repair added 10 more `rebuffer` cells than before.

The routed logic held 2718 cells, the flow's one antenna diode among them.
Every flow row held, with 0.719 ns of setup slack at the slow corner and
0.135 ns of hold slack at the fast corner. The clock's share of the adaptive
window's power fell from 0.63 to 0.25 mW, and the total from 1.415 to
1.036 mW. Detailed routing took 679 s of one thread against 442 s for the
stock tree. This setting is kept. Its `logic_flow` run is recorded in
doc/logic.md.
