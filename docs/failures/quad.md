# Design failures: quad, refbuf, por

Short notes, one a failure met while designing these three blocks: symptom,
cause, fix. Runs named are `signoff sim` on a private copy of the
configuration with the three [[bench]] entries, or hand runs of the same decks
at the corner named.

## refbuf: hysteresis 0.52 V, not 0.15 V
- Symptom: slow triangle on `in`, tt: thresholds 1.10 V up, 0.59 V down.
- Cause: feedback devices (MNF, MPF) at w/l 0.42/1 against input devices of
  0.42/0.5 are strong enough to hold the source nodes far from the rail.
- Fix: feedback l = 10 and input devices widened (n 0.64, p 1.68, l = 0.5):
  145 mV (ss_hot) to 200 mV (ff_cold), 181 mV at tt.

## por: trips at 0.53 V at ss_hot
- Symptom: por_ramp, ss_hot: release at 0.63 V on the 10 us ramp.
- Cause: the comparator's pull-up was a long pfet with its gate at VSS. Below
  ~0.7 V it is in weak inversion like the detector nfet, and at 125 C the
  nfet's leakage at d = 0.25 V beat it: the comparator flipped on leakage.
- Fix: a poly pull-up (1.2 MOhm xhigh_po): its current has no threshold, so
  at low VDD it always wins. Release then 1.46 to 1.54 V; the divider was
  re-ratioed for 1.3 to 1.45 V.

## por: release delay spread 232 to 414 ns
- Symptom: por_ramp: delay from detector trip to release 232 ns ff_cold, 303 ns tt, 414 ns ss_hot.
- Cause: the kit's resistor and MIM corners move together (res high, cap high
  at ss_hot): RC 359 to 620 ns, 1.73:1.
- Fix: Cd a pfet in accumulation (gate = c, well at VSS): its capacitance moves
  +-3 % over the corners, against +-12 % for MIM. Delay 217 to 244 ns.

## quad: device terminals in the wrong order
- Symptom: quad_mc, tt: no output edges; the initial solution had ckb at 1.33 V.
- Cause: the transmission-gate devices were written source-first (d g s b
  read as s d g): the clock drove the data node.
- Fix: terminal order checked against `d g s b` on every device.

## quad: bank mismatch scaled as one minimum device
- Symptom: quad_mc, tt, 30 samples: iq_deg sigma 0.56 deg, the fall time of
  the 44-unit buffer varying 108 to 151 ps.
- Cause: devices written `m=44` only. The kit draws a device's mismatch from
  `/sqrt(l*w*mult)`, and `mult` defaults to 1, so the whole bank moved as one
  0.42 x 0.15 um device: 6.6 times too much spread, and fully correlated.
- Fix: `m=N mult=N` on every multi-unit device, as the kit's own xschem
  symbols write it.

## quad: duty cycle +0.6 % at tt, +1.1 % at ss_hot
- Symptom: quad_mc nominal: duty_i 50.58 % tt, 51.06 % ss_hot, 50.80 % fs_cold.
- Cause: per-stage delays of flop 1 showed the falling output 36 ps later
  than the rising one at tt; most of it in the slave: s1 rising (the slave
  gate passing a high, 0.84 um devices) was slow, and its slow edge delayed
  the output inverter's pull-down by a further 18 ps.
- Fix: slave gate devices 1.68 um: duty 49.50 % (sf_cold) to 50.39 % (ss_hot).

## Benches: a figure re-measured as "failed", and a wrong maximum
- Symptom: ref_edge: `edge_ps = failed` after a good value; quad_mc: edge_ps
  276 ps while the four edges measured 128 to 148 ps.
- Cause: ngspice in batch mode ran the analysis a second time after the
  control block, and a `.meas param` cannot be re-evaluated; `vecmax` of two
  arguments is not a maximum of two values.
- Fix: `quit` ends each control block; the four edges are composed into one
  vector and its `vecmax` taken.

## por: por_n near VDD/2 below 0.5 V of supply
- Symptom: hand run of a 10 us ramp, ss_hot: por_n 0.39 V at VDD = 0.43 V;
  after a collapse to 0 V and a new ramp, por_n crossed VDD/2 at 0.09 V.
- Cause: the first output inverter (c to cb) had l = 1 devices; below
  threshold the pfet (Vth ~0.9 V long) leaked no more than the nfet, so cb
  and por_n sat near mid-supply.
- Fix: a short pfet (Vth 0.62 V) against an l = 0.5 nfet (0.58 V): cb follows
  VDD at any supply, por_n stays at 0.02 V (tt) to 0.13 V (ss_hot, VDD 0.4 V).
  The threshold moved up, so Cd was trimmed for delays of 219-297 ns.
