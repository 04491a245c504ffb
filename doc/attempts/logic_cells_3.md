# Logic cells, attempt 3: ripple adders and placement without timing

The budget, the count and the other attempts are in [logic_cells.md](logic_cells.md).

The port buffers were kept, and the ripple adders and clock tree of
[attempt 2](logic_cells_2.md) with them. Global placement was run without its
timing-driven passes (`GPL_TIMING_DRIVEN=0`), which in the stock flow add 112
buffers (the `place` instances) to shorten the half-cycle path.

The routed logic held 2746 cells and missed setup by 2.135 ns at the slow
corner. Without those passes the post-CTS timing repair inserted 71 buffers of
its own and still fell short, because the ripple adders lengthen the path from
the falling-edge capture through `error_o` and the loop filter to `fine_d`.
The power of the adaptive window was 1.061 mW (hand runs as in attempt 1).
