# Attempts

Records of three attempts at a row that analysis shows out of reach, as the
project's rules ask before such a row may stand unmet with its best figure
(a row of the project's own configuration names its three records in
`out_of_reach`; for a row of the locked limits file its owner does).

| Record | Row | State |
|---|---|---|
| [fine_dnl.md](fine_dnl.md), with [1](fine_dnl_1.md), [2](fine_dnl_2.md), [3](fine_dnl_3.md) | `fine_dnl` | unmet at tt, ss_hot and ff_cold (1.48, 2.25 and 1.88 LSB against 1 LSB) |
| [supply_tracking.md](supply_tracking.md) | `supply_tracking` | met by the fourth design, the earlier designs kept for their causes |
| [quad_powerup.md](quad_powerup.md), with [1](quad_powerup_1.md), [2](quad_powerup_2.md), [3](quad_powerup_3.md) | `quad_early_pulses` at ff_hot_low | met by the third design |
| [por_double.md](por_double.md), with [1](por_double_1.md), [2](por_double_2.md), [3](por_double_3.md) | `por_release_rc` at ff_hot_rc_high | met by the third design |
| [logic_cells.md](logic_cells.md), with [1](logic_cells_1.md), [2](logic_cells_2.md), [3](logic_cells_3.md), [4](logic_cells_4.md) | `logic-budget` (pending) | 2718 cells against 2500, the fourth setting kept |
