# Attempts

Records of three attempts at a row that analysis shows out of reach, as the
project's rules ask before such a row may stand unmet with its best figure
(the owner of the limits then adds `out_of_reach` to the locked file).

| Record | Row | State |
|---|---|---|
| [fine_dnl.md](fine_dnl.md) | `fine_dnl` | unmet at tt, ss_hot and ff_cold (1.48, 2.25 and 1.88 LSB against 1 LSB) |
| [supply_tracking.md](supply_tracking.md) | `supply_tracking` | met by the fourth design, the earlier designs kept for their causes |
