# Logic cells, attempt 2: attempt 1 with a clock tree of clkbuf_8

The budget, the count and the other attempts are in [logic_cells.md](logic_cells.md).

The settings of [attempt 1](logic_cells_1.md) were kept, and the clock tree was
built from sky130_fd_sc_hd__clkbuf_8 alone on clusters of up to 30 sinks within
100 um (`-buf_list sky130_fd_sc_hd__clkbuf_8 -sink_clustering_size 30
-sink_clustering_max_diameter 100`). The tree fell from 43 buffers and 36
dummy loads to 22 buffers, and the clock's share of the adaptive window's power
from 0.53 to 0.27 mW (1.088 mW in all).

The routed logic held 2686 cells. The code outputs still missed setup, by
0.779 ns at the slow corner, for the reason given in attempt 1, and the hold
slack at the fast corner fell to 0.098 ns (hand runs as in attempt 1).
