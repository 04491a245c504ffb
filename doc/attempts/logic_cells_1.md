# Logic cells, attempt 1: ripple adders, no port buffers, no dummy loads

The budget, the count and the other attempts are in [logic_cells.md](logic_cells.md).

Three flow settings were changed at once on the RTL of commit 0d0ffd0:
`SYNTH_OPERATIONS_ARGS=-booth`, which leaves out the flow's Kogge-Stone carry
map so that Yosys builds ripple adders, `DONT_BUFFER_PORTS=1`, and
`-dont_use_dummy_load` added to the stock clock-tree arguments. The flow's
synthesis alone fell from 2578 to 2536 cells with the ripple adders.

The routed logic held 2705 cells, but the code outputs missed setup by
0.744 ns at the slow corner. Without a port buffer, `band_d` and `fine_d` are
driven into their 22 fF by the small cells that end the half-cycle path from
the falling-edge capture. The hold buffers rose from 16 to 45, because the
input port buffers (clkdlybuf4s15_1) had also been the hold delay of the
register port's inputs. The power of the adaptive window was 1.337 mW
(hand runs of `make -C /opt/orfs/flow ... finish` with these settings, then
the bench's own `sta.tcl`, gate-level run and `power.tcl` on the result).
