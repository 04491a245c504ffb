# Supply tracking of the DCO

The fabric clock must stretch with the fabric's logic on a supply droop. The
row `supply_tracking` compares the DCO's fractional period change for a 90 mV
supply step with that of a 20-stage sky130_fd_sc_hd__inv_1 chain at fanout 4,
and the ratio must lie within 0.8 to 1.25 at tt, ss_hot and ff_cold. The design
aim was 0.9 to 1.15 at every code the loop can lock on, so the DCO was checked at
its 640 MHz code, at fine 0 and 1023 of that band, and at a code near 320 MHz.

The DCO met the aim on the fourth design below. This page keeps the designs
that did not, because each one shows a cause that a later design removed.

## How the figures were made

Every design was run with `bench/supply_track.py` through `bench/crossing.py`,
which builds the corner's model section from the kit's combined library:

| Corner | Command |
|---|---|
| tt | `python3 bench/crossing.py --process tt --temp 27 --vdd 1.8 --netlist DECK --name NAME -- python3 bench/supply_track.py` |
| ss_hot | `python3 bench/crossing.py --process ss --temp 125 --vdd 1.71 --res high --cap high --netlist DECK --name NAME -- python3 bench/supply_track.py` |
| ff_cold | `python3 bench/crossing.py --process ff --temp -40 --vdd 1.89 --res low --cap low --netlist DECK --name NAME -- python3 bench/supply_track.py` |

The 320 MHz code was added with `--target-mhz 320`. The first three designs
were run with an earlier version of the bench, which used the same chain,
supply step and code search. Their ratios in the tables were taken again from
the saved waveforms (mean period of ph0 over the last cycles at each supply,
chain delay at 50 % of its supply). The current bench gives 1.18, 1.06 and
1.28 for the first design at tt, within 0.012 of the figures in its table.

## Design 1: the first DCO

The coarse units were tristate inverters of regular devices (data l = 0.27)
with their enable devices at the rails. Each cross-coupled pair was an
always-on inverter pair plus tristate pairs that grew with band bits 3 and 4.
The fine units put a minimum data and enable nfet on the ring node above a
long-channel current device (0.42/7.2 um) with its gate at VDD.

| Corner | 640 MHz code | fine 0 | fine 1023 | near 320 MHz |
|---|---|---|---|---|
| tt | 1.19 (band 15, fine 480) | 1.06 | 1.29 | 1.29 |
| ss_hot | 1.04 (band 24, fine 551) | 0.96 | 1.08 | 1.10 |
| ff_cold | 1.45 (band 9, fine 430) | 1.26 | 1.65 | 1.43 |

The ratio climbs with the fine code because the long-channel current devices
follow the square law, so their current rises faster with VDD than that of a
short logic device. At fine 0 the coarse ring alone still gives 1.26 at
ff_cold. Its data pfets were regular devices at l = 0.27, where
sky130_fd_sc_hd__inv_1 has an hvt pfet at 0.15, and its cross-coupled tristate
pairs fought every edge. Neither moves its current with VDD as the chain's
inverters do.

## Design 2: shared enables, regular devices

One wide enable device was shared by all data devices of a stage group, so each
unit was a plain inverter stacked on one common switch, and the fine bank used
the same units with minimum devices.

| Corner | 640 MHz code | fine 0 | fine 1023 |
|---|---|---|---|
| tt | 1.26 (band 3, fine 623) | 1.29 | 1.38 |
| ff_cold | 1.59 (band 1, fine 429) | 1.46 | 1.58 |

Tracking grew worse, and band 0 ran at 440 MHz at ff_cold, far above the
282.5 MHz floor. A variant with 0.8 um data nfets and nine always-on units gave
0.96 at tt and 1.18 at ff_cold at the 640 MHz code, but 1.28 at ff_cold near
320 MHz and only 60 MHz of fine range a band. The shared enable moved the
problem without removing it, because the pfets were still of the regular kind.

## Design 3: hvt data pfets and plain cross-coupled inverters

Each coarse unit has an hvt data pfet, as in sky130_fd_sc_hd__inv_1, behind an
lvt enable pfet whose drop moves little with VDD. The cross-coupled pairs are
plain inverters of hvt pfets and regular nfets, so they track as the logic
does. The fine units pull down only and put a short (l = 0.36) data nfet on
the ring node, with the enable at the rail.

| Corner | 640 MHz code | fine 0 | fine 1023 | near 320 MHz |
|---|---|---|---|---|
| tt | 0.97 (band 16, fine 476) | 0.96 | 0.99 | 0.96 |
| ss_hot | 0.95 (band 30, fine 417) | 0.95 | 0.96 | 0.94 |
| ff_cold | 1.09 (band 8, fine 590) | 1.06 | 1.10 | 1.06 |

The tt figures are from the first sizing of this design (data nfet l 0.5, six
always-on units), those of ss_hot and ff_cold from the last (data nfet l 0.52,
seven always-on units). With the cross-coupled pairs at half their width the
ratio at ff_cold rose from 1.09 to 1.15, so the pairs were kept strong. Fine
bits 0 to 3 of this design were width steps of one device, whose worth moved
over the corners (see the fine-code DNL record).

## Design 4: the settled DCO

The fourth design keeps the devices of the third and changes only the sizes
that set the band plan (data nfet l 0.53) and the fine bits 0 to 3, which
became swapped stacks on one node. The 640 MHz figures are from
`signoff sim signoff/troughtrack.toml supply_track --corner C` at commit d750700,
and the 320 MHz figures from the tt, ss_hot and ff_cold commands of the table
above with `--target-mhz 320` on the same DCO.

| Corner | 640 MHz code | fine 0 | fine 1023 | 320 MHz code | fine 0 | fine 1023 |
|---|---|---|---|---|---|---|
| tt | 0.98 (band 17, fine 503) | 0.97 | 0.99 | 0.96 (band 4, fine 368) | 0.94 | 0.99 |
| ss_hot | 0.95 (band 31, fine 547) | 0.94 | 0.95 | 0.94 (band 10, fine 460) | 0.93 | 0.96 |
| ff_cold | 1.08 (band 8, fine 585) | 1.05 | 1.09 | 1.07 (band 0, fine 375) | 1.04 | 1.12 |

The supply runs took 198 s (tt), 156 s (ss_hot) and 275 s (ff_cold) at the
640 MHz code. Every ratio lies within 0.93 to 1.12, inside the aim of 0.9 to
1.15, and the other rows of `dco_tune` hold at the three corners except the
fine-code DNL, which has its own record.
