# Cell count of the routed logic

The logic was planned at no more than 2500 standard cells besides fill and
taps. The stock flow on the RTL of commit 0d0ffd0 gave 2766
(`signoff sim signoff/troughtrack.toml logic_flow --corner tt` on commit
df07a46, and the same from `make flow` on 0d0ffd0). The flow's instance names
tell where they come from:

| Source | Cells |
|---|---|
| Synthesis, less the 113 buffers that placement removes | 2475 |
| Buffers of timing-driven global placement (`place*`) | 112 |
| Port buffers (`input*`, `output*`, clkdlybuf4s15_1) | 74 |
| Clock tree: 42 clkbuf_16 and 36 dummy loads | 78 |
| Hold buffers | 16 |
| Post-CTS setup repair (`rebuffer*`) | 11 |

The flow's synthesis, run with the hierarchy kept (`SYNTH_HIERARCHICAL=1`, which
gives 2761 in all against 2578 flat, synthesis buffers included), puts the cells
in these modules:

| Module | Cells | Flops |
|---|---|---|
| `serial_math` | 720 | 95 |
| `loop_filter` | 585 | 31 |
| `sequencer` | 518 | 80 |
| `registers` with `target_clamp` | 261 | 59 |
| `lock_detect` | 228 | 24 |
| `upward_clamp` | 212 | 22 |
| `phase_meter` with `phase_decode` | 210 | 36 |
| `troughtrack_logic`, `rst_sync` | 27 | 12 |

Synthesis alone leaves 25 cells of room. The placement buffers and the output
port buffers are what carry the half-cycle path, from the falling-edge capture
`phi_cap` through `error_o` and the loop filter to `fine_d`, within its
12.5 ns at the slow corner (0.78 ns of slack with a repair margin of 0.2 ns).
Every attempt that removed them, or slowed the adders on that path, missed
setup, so the count cannot reach 2500 by flow settings alone. A count under
2500 needs about 220 fewer cells out of synthesis, or a faster path, from
the RTL.

## Attempts

Figures from hand runs of the stock flow (`make -C /opt/orfs/flow
DESIGN_CONFIG=flow/config.mk ... finish` with the settings named), then the
bench's own `sta.tcl`, gate-level run and `power.tcl` on the result. Power is
that of the adaptive window at tt.

| Record | Settings | Cells | Setup, slow (ns) | Hold, fast (ns) | Power (mW) |
|---|---|---|---|---|---|
| stock flow | | 2766 | 0.779 | 0.140 | 1.415 |
| [logic_cells_1.md](logic_cells_1.md) | ripple adders, no port buffers, no dummy loads | 2705 | -0.744 | 0.151 | 1.337 |
| [logic_cells_2.md](logic_cells_2.md) | 1 with a clkbuf_8 clock tree | 2686 | -0.779 | 0.098 | 1.088 |
| [logic_cells_3.md](logic_cells_3.md) | ripple adders, placement without timing, clkbuf_8 tree | 2746 | -2.135 | 0.114 | 1.061 |
| [logic_cells_4.md](logic_cells_4.md) | clkbuf_8 tree without dummy loads (kept) | 2718 | 0.719 | 0.135 | 1.036 |
