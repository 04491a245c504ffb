Design review
=============

The plan of troughtrack was reviewed by reading before design work (R1 to
R11), and a second reading of the changed plan added six cases. The first
landing of the whole loop on transistors was reviewed in turn (F1 to F18).
This table holds each finding with its failing case, its severity, the fix,
and the test or bench run that shows it answered. A finding whose run still
fails stands on ``signoff/pending`` with its figure.

Severity: *high* stops the loop from meeting a row or from running at all,
*medium* makes a row depend on luck or hides a fault from the tests, *low* is
a smaller fault or a gap in the evidence.

A bench run named below is
``signoff sim signoff/troughtrack.toml BENCH --corner CORNER``, or the same
bench inside ``signoff run signoff/troughtrack.toml`` (the CI run). A cocotb
test named ``module.test`` is in ``tests/rtl/`` (the logic alone) or
``tests/loop/`` (the logic closed around the model), and runs in the
``logic_tests`` bench. Figures and the run that made them are in the README's
results table. The DCO's rows and sweeps moved from the ``dco_tune`` bench into
``blocks`` at commit 08775fa unchanged, so the runs named ``blocks`` for them
below were ``dco_tune`` runs before that commit.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - TARGET in 4.6 format cannot hold 16.0, so N = 16 truncates or saturates 0.1 % low.
     - high
     - TARGET is 5.6 on 11 bits, clamped to 8.0-16.0 on the whole value; an out-of-range write sets STATUS bit 6.
     - ``test_registers.target_clamp`` (7.984375, 8.0, 12.5, 15.984375, 16.0, 16.015625, all ones); ``tests/loop`` ``test_logic.target_16_ends_at_640``; ``loop`` bench at TARGET 16.0 (row ``freq_error``).
   * - R2
     - A lock threshold finer than one TDC step for N < 12.5 makes lock toggle forever at N = 8.
     - high
     - Lock and loss of lock are judged on phase over 16-cycle windows (one step is 0.098 % at N = 8), thresholds max(2 eighths, 0.25 %) and 1 %.
     - ``test_lock_detect.*``; ``test_sequencer.cold_start_n8``, ``cold_start_n8_plus``, ``cold_start_n12_5``, ``cold_start_n16``; ``test_logic.cold_start_n8`` to ``cold_start_n16`` (N = 8, 8.015625, 10, 12, 12.5, 16) at the three corners' fits, with no lock or lol toggle over 20 µs.
   * - R3
     - The 1 MHz gear was sized without loop latency and lands at 1.4-1.9 MHz.
     - high
     - D = 3 (falling-edge capture, decode and one subtraction in the half cycle, code registered); g = 0.110 for 1.03 MHz from the delayed T(z).
     - ``test_loop.latency_d3`` and ``test_logic.latency_d3`` count D = 3; ``blocks`` row ``bw_fallback`` at three corners.
   * - R4
     - A DCO span sized for a 1.6:1 corner spread cannot reach 640 MHz at ss_hot and 320 MHz at ff_cold.
     - high
     - The span was sized from a unit ring measured at each corner (``sizing/``), with margin at both ends.
     - ``sizing/ring.py`` tables; ``blocks`` rows ``dco_fmax`` at ss_hot and ``dco_fmin`` at ff_cold.
   * - R5
     - An 8-bit fine code cannot meet step, overlap and droop headroom together.
     - high
     - ``fine[9:0]`` with a 10.8 code word; band search at N_eff with the probe at half the fine range.
     - ``blocks`` rows ``dco_fine_step``, ``dco_overlap`` at three corners; ``test_logic.droop_then_guard_release`` (ss_hot, 90 mV step, GUARD 15 to 0).
   * - R6
     - A long-channel fine LSB on every ring node swamps its own step and is non-monotonic.
     - medium
     - Fine units are short pull-down devices only; bits 7-9 on every node, 4-6 on single nodes, bits 0-3 as width-difference pairs.
     - ``blocks`` bit worths at bands 0, 8, 15, 23 and 31 and its own rows ``fine_negative_steps`` and ``fine_dnl`` (see F4).
   * - R7
     - The DCO power line sat below the switching floor of its nodes.
     - medium
     - DCO budget 4.8 mW with the node capacitance written beside the devices.
     - ``blocks`` supply current at the 640 MHz code; ``loop`` row ``power`` with both outputs into 0.5 pF.
   * - R8
     - The TDC word and the logic's clock race on the same edge.
     - medium
     - The logic captures ``tdc_q`` on the falling edge of ``ref_clk``.
     - ``test_phase_meter.capture_falling_edge``; ``tdc_sweep`` prints ``q_settle_ps``; the pre-flow static timing check ``bench/logic_sta.sh`` times the half cycle (the ``logic_flow`` bench is not built).
   * - R9
     - Band and gain are picked on a ramping supply, with no way back.
     - high
     - Settle state before the search; watchdog (fine code in an end zone for 16 cycles, or no lock 128 cycles into acquisition) re-runs search and calibration; retries in STATUS.
     - ``test_sequencer.watchdog_after_lock``; ``test_logic.supply_ramp_10us``, ``supply_ramp_100us`` at ss_hot and ff_cold, ``forced_saturation``; ``por_ramp`` rows.
   * - R10
     - The clock runs above target when a droop ends.
     - medium
     - Upward clamp: while locked, the integrator may exceed a slow average I_ref by at most H (the guardband in fallback, 0.15 % in adaptive, never below 0.1 %).
     - ``test_upward_clamp.*``, ``test_loop.clamp_fallback_droop``, ``clamp_adaptive_droop``, ``clamp_pinned_droop``; ``blocks`` row ``release_overshoot`` (1 µs and 10 µs droops, adaptive and fallback at gb = 3, 7, 15).
   * - R11
     - Smaller faults: the divider's enable polarity, outputs held low during the power run, the manual hand-over, the top band in the TDC sweep, sweeps as many short runs.
     - low
     - ``quad.en`` active high; manual mode runs the outputs and hands over with the integrator preloaded; sweeps are single long transients.
     - ``loop`` row ``power`` with outputs running; ``test_sequencer.manual_mode``, ``leave_manual_calibrated``; ``tdc_sweep`` includes the top band; ``.ci/run`` prints its wall time.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - A watchdog search after lock would run the fabric clocks at the search's probe frequencies (about 850 MHz at tt).
     - high
     - ``quad_en`` falls before every search and calibration and rises only at lock.
     - ``test_sequencer.watchdog_after_lock``; ``test_logic.watchdog_search_after_lock`` (``quad_en`` low from before the first probe to the next lock, no divider pulse).
   * - 2
     - At ff_cold, fallback at N = 8 and gb = 15/128 needs 282.5 MHz with the fine code outside the watchdog's end zone.
     - medium
     - The DCO's floor is designed for it: band 0 reaches 282.5 MHz with more than 64 fine codes to spare at ff_cold.
     - Own row ``fallback_floor`` of ``blocks``; ``test_loop.fallback_n8_largest_guard``; ``test_logic.fallback_n8_guard15`` at ff_cold's fit.
   * - 3
     - With a guardband below the droop's sensitivity, loss of lock lifts the clamp and the clock overshoots when the droop ends.
     - medium
     - The clamp holds through a droop's loss of lock, and I_ref is frozen for at least 10 µs once the clamp acts.
     - ``test_upward_clamp.freeze``; ``blocks`` row ``release_overshoot`` at gb = 3, 7, 15 with 1 µs and 10 µs droops.
   * - 4
     - With gb = 0 the clamp lets the frequency fall but never rise, so a lasting supply drop leaves the clock slow.
     - medium
     - H never falls below 0.1 %.
     - ``test_loop.clamp_floor_lasting_drop``; ``test_logic.clamp_floor_lasting_drop`` (15 mV lasting drop, back within 0.25 %).
   * - 5
     - Skew between the binary fine bits at the 511 to 512 carry adds an edge shift the model cannot see.
     - medium
     - The code register ``codereg`` (15 matched flops beside the DCO) bounds the skew; the carry term enters the model's jitter.
     - ``codereg_skew`` rows; ``fine_skew`` (edge shift a ps of skew); ``blocks`` row ``period_jitter`` with its carry part, also printed with the lock code placed on the carry (``model_period_jitter_carry_on_carry_ps``).
   * - 6
     - Leaving manual mode before any calibration would run the loop on a default gain.
     - medium
     - A ``gain_valid`` flag; leaving manual mode calibrates first, with the outputs held, unless it is set.
     - ``test_sequencer.leave_manual_uncalibrated``; ``test_logic.manual_to_adaptive_gain0p63`` and ``manual_to_adaptive_gain1p37`` (0.63 and 1.37 times the nominal gain).

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - The logic missed timing by a factor of two on the half-cycle path after the falling-edge capture.
     - high
     - D = 3, with only the decode and one subtraction in the half cycle; Ki as a 4-bit mantissa and a shift.
     - ``test_loop.latency_d3``; ``bench/logic_sta.sh`` inside ``logic_tests`` (Yosys and OpenSTA, ss_100C_1v60, 25 ns, 5 % derate) prints the setup and hold slack as figures. The ``logic_flow`` rows stay open.
   * - F2
     - No reset test could see an unknown output.
     - medium
     - An Icarus reset test that fails on X or Z on any output during reset and for 8 edges after, and counts the release edge.
     - ``tests/rtl/reset_tb.sv`` in ``logic_tests``, which must catch the three mutations ``tests/cases/reset_mutation_*.patch``.
   * - F3
     - Two tests could not fail: a tautological assert and a phase-decode test with B + 1 = A.
     - low
     - The tautology is gone; the decode test uses distinct A and B + 1.
     - ``test_phase_decode.every_theta_clean``; the planted fault ``tdc_select_swapped`` must fail ``logic_tests``.
   * - F4
     - The fine code was non-monotonic at band 31 and every carry was about 5 LSB wide, where the loop locks.
     - high
     - Fine units rebuilt as short pull-downs with exact unit ratios; the low bits as width-difference pairs, trimmed.
     - ``blocks`` own rows ``fine_negative_steps`` and ``fine_dnl`` from every bit's worth at bands 0, 8, 15, 23, 31, three corners.
   * - F5
     - Fine-step and loop figures lay below the simulation's resolution, with a fixed deck correction.
     - medium
     - At least 50 steps a cycle for frequency figures, no fixed correction; each bench's step shown by a convergence pair.
     - Convergence pairs at tt in ``doc/convergence.md``.
   * - F6
     - Junction areas were missing on most blocks.
     - low
     - ``ad as pd ps`` on every device of every block.
     - Every row rerun in the CI run named in the README.
   * - F7
     - ``ref_edge`` was under-loaded and driven from an ideal source.
     - medium
     - Loaded by the ``tdc`` cell, its route, the code register's and the logic's clock pins; driven through 50 ohm.
     - ``ref_edge`` at three corners.
   * - F8
     - ``tdc_sweep`` simulated another circuit: a doubled tap load, an ideal ``ref``, no ``quad`` on ph0.
     - medium
     - No doubled load; ``quad`` on ph0 with its reset and 0.5 pF outputs; ``ref`` through copies of ``refbuf``'s output stages into the real ``tdc`` and its clock loads.
     - ``tdc_sweep`` at three corners (row ``tdc_count``, sweep edges over two DCO cycles); the same bench then places edges 5 ps either side of each tap's rise (321 edges and 0 count errors at tt, ss_hot and ff_cold, ``doc/convergence.md``, "Boundary edges"); the crossing runs in ``doc/crossings.md`` (``make crossing-tdc``).
   * - F9
     - The POR threshold rested on corners cancelling, and ``por_n`` followed VDD at ff and 125 °C.
     - medium
     - A temperature-compensated threshold (detector near its zero-temperature-coefficient point) and long off devices for the low-supply hold.
     - Own rows ``por_release_temp`` (30 fixed-seed mismatch samples at -40 °C and 125 °C, both skews), ``por_hold``, and ``por_release_rc`` (the resistor corner against the process, 30 samples); the crossing runs in ``doc/crossings.md``.
   * - F10
     - The DCO start was tested only where it is easiest, from an ideal enable edge.
     - medium
     - Start cases at bands 0, 7, 15, 23, 31 with ``en`` from a stage like the POR's output stage.
     - ``blocks`` ``start_failures`` at three corners; the start cases at the crossing corners in ``doc/crossings.md``.
   * - F11
     - The quadrature divider had no power-up clear.
     - medium
     - ``quad`` gains ``rst_n`` from ``por_n``, clearing the pair and both synchroniser flops.
     - ``quad_gate`` own rows ``quad_early_pulses`` and ``quad_short_pulse``; the planted fault ``quad_sync_clear_missed``.
   * - F12
     - Bit skew at the major carry had no bound.
     - medium
     - ``codereg``, 15 matched flops beside the DCO on ``ref_clk``; the carry term in the jitter model.
     - Own rows ``codereg_skew`` and ``codereg_skew_temp``; ``blocks`` ``period_jitter`` with its carry part; the planted fault ``codereg_bit9_wire`` (bit 9's wire the long way round) fails ``codereg_skew``.
   * - F13
     - The project did not stand alone and its review table was not in this file.
     - low
     - Facts stated in place, documents cited by title and section, ``docs/`` moved to ``doc/``.
     - Reading.
   * - F14
     - The check paragraphs of the specification were missing from the copy the design was built to.
     - low
     - The design now follows the whole statement of work.
     - Reading.
   * - F15
     - Lock could never come before the acquisition watchdog.
     - high
     - Lock after 2 consecutive windows; acquisition watchdog at 128 cycles.
     - ``test_lock_detect.lock_after_two_windows``; ``test_sequencer.cold_start_*`` (``retries`` = 0); ``blocks`` ``lock_time_us``.
   * - F16
     - The transistor closed loop took over 30 minutes of one thread at a corner.
     - medium
     - In CI the ``loop`` bench runs the pair: settling on behavioural blocks fitted at that corner, and ten reference cycles on transistors started in lock, with own rows for the count and the sign of the correction. The whole transistor run is ``make loop-all``.
     - ``loop`` at three corners (wall time printed); ``make test`` prints every bench's time a corner and the longest (``bench/times.py``); the whole transistor loop at three corners in ``doc/loop-all.md``, run before the divider was drawn.
   * - F17
     - Leaving manual mode ran the loop on the nominal Ki.
     - medium
     - Calibration around the manual code, outputs held, unless ``gain_valid``.
     - ``test_sequencer.leave_manual_uncalibrated``; ``test_logic.manual_to_adaptive_gain0p63`` and ``manual_to_adaptive_gain1p37``; ``blocks`` bandwidth rows.
   * - F18
     - The DCO tracked the supply up to 1.55 times the logic at ff_cold.
     - high
     - The DCO was redrawn: drive units with an hvt data pfet and an lvt enable pfet, plain cross-coupled inverters, short n-only fine units.
     - ``supply_track`` at three corners (the row ``supply_tracking``); the attempts in ``doc/attempts/supply_tracking.md``.

Review of the drawn quadrature divider
--------------------------------------

The first extraction of the drawn ``quad`` was read against its schematic
(L1 to L5). ``make layout-review`` prints the wiring at each net and the
change from schematic to extracted at tt, and ``make test`` prints it after
the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - The clock spines carried 37-40 fF against the schematic's 8 fF estimate, so ckp rose late after ckb fell; duty_i fell to 48.79 % at sf_cold, nominal.
     - high
     - Each spine keeps an empty track either side; the clock split's second inverter has 6 units in place of 4.
     - ``quad_mc`` rows ``duty_i``, ``duty_q`` and ``iq_spacing`` at five corners with 30 samples, on the extracted cell (``signoff run signoff/troughtrack.toml``).
   * - L2
     - The flop's output wire ran back over buffer B to buffer A (16 fF), and the duty cycle's mismatch sigma doubled; duty_i's 3σ reached 48.40 % at sf_cold.
     - high
     - The chain is drawn from the pin inwards and the flop from its output end, so the nets on the output edge's path are the shortest.
     - The same ``quad_mc`` rows; ``make layout-review`` prints o1 and b.
   * - L3
     - Duty cycle and I/Q spacing rest on the two flops and the two chains being alike, which a schematic cannot show.
     - medium
     - The right half is the left half reflected, and each net of one half shares its track with its mirror.
     - ``make layout-review`` prints the largest difference between a net of CLK_I's half and its mirror; ``iq_spacing`` at five corners.
   * - L4
     - The cross-connect l1 crossed the block (29 fF) on a one-unit pull-down, and at ss_hot flop 2's master could close before it fell; one sample of a trial drawing divided by 5.
     - high
     - The slave NOR's pull-down has 2 units; l1 falls to 10 % in 541 ps in place of 1257 ps.
     - ``quad_mc`` at five corners with 30 samples (a dropped cycle reads as a duty of 40 %); the crossing runs in ``doc/crossings.md``. A glitch on CLK_I in the supply ramp at ff, 125 °C, 1.71 V is held off by an output clamp on the clear, and that corner (``ff_hot_low``) is in ``quad_early_pulses``.
   * - L5
     - A slip in the drawing, such as a missing via, would reach the loop benches unseen.
     - medium
     - ``signoff/quad.toml`` checks DRC, LVS and the extraction of the drawing; every bench that holds ``quad`` simulates that extraction.
     - The planted fault ``quad_cross_via_missing`` (the Johnson pair's cross-connect without its via at flop 2) must fail ``lvs``; ``quad_sync_clear_missed`` is drawn and extracted before ``quad_early_pulses`` judges it.

Review of the third landing
---------------------------

The third landing (the logic, the model at three corners and the drawn
divider) was reviewed with a clean-clone CI run of it (F19 to F25), a second
reading of the changed plan for the band hop and the lasting-move release
(F26 to F30), a check of the jitter estimate and of the drawn divider's
mismatch samples (F31, F32), and readings of the documents, the bandwidth
rows and the IP as an integrator would take it (F33 to F37). The findings
that stand open here are not answered yet: the supply-move work (F19, F20,
F26 to F30), the drawn DCO (F25), and the margins and evidence of F31, F32
and F34 to F36.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F19
     - A lasting 90 mV supply move inside 1.71-1.89 V either stops the outputs for 1.6-2.7 µs (a band search) or leaves the clock 6.7-8.2 % slow 40 µs later, since the fine code cannot absorb a 7.9-9.8 % period shift from mid-band.
     - high
     - Open: a band hop with the outputs running, the clamp released when a drop outlasts its freeze, saturation at band 0 and 31 without a search.
     - Open: closed-loop cases around the model at three fits (lasting steps and ramps in both modes). The row ``droop_recovery`` stays missed.
   * - F20
     - ``droop_recovery`` reads 15.46, 15.06 and 3.36 µs against 2 µs, counting to the end of F19's search.
     - medium (stretch row)
     - Open, with F19.
     - ``blocks`` row ``droop_recovery`` at three corners.
   * - F21
     - CI does not fit a 2-core machine: the benches took 14,663 s of one thread in the CI run of 82b4ed2, and signoff runs as many jobs as there are cores, so about 2 h 15 min there. The DCO was swept afresh by ``dco_tune`` and ``blocks``.
     - high
     - ``blocks`` measures the DCO once a corner for the DCO's own rows and the model's fit (``dco_tune``'s start cases and sweeps moved in unchanged, ``bench/dcotune.py``); ``tdc_sweep``'s edge generator, ``quad_mc``, ``por_ramp`` and ``supply_track``'s chain made cheaper, each cut with its pair in ``doc/convergence.md``. ``bench/times.py`` prints the benches' and faults' CPU and an estimate of CI on 2 cores.
     - ``bench/times.py`` in ``make test``: in the CI run of 21c0c34 the benches took 4197 s of one thread and the faults 739 s, and the estimate on 2 cores was 42 min (README). The DCO rows of ``blocks`` in that run equal those of ``dco_tune`` in the CI run of 82b4ed2 to every printed digit.
   * - F22
     - No circuit fault moved a row of the model: the fault tried made the model refuse its fit, and the model rows' bench was too long to rerun at three corners.
     - high
     - The model builds each fine code from its set bits' measured worths, compressed at the measured carry codes 2^k - 1, so a faulty DCO is modelled (``model/dco.py``, ``fine_offsets``). The own row ``bw_manual_exit`` takes the 1 MHz gear's bandwidth after leaving manual mode at the 640 MHz code, on the model of that band measured by the short ``fine_loop`` bench (under 2 minutes a corner).
     - The fault ``dco_bit9_three_units`` (bit 9 with three fine units) must fail ``bw_manual_exit`` in CI. ``dco_bit8_on_bit7`` (bit 8's units on bit 7's enable) leaves 640 MHz unreachable at ff_cold, where ``bw_manual_exit`` has no figure, and is listed on ``signoff/pending``. Aimed at the model row ``bw_adaptive`` through ``blocks`` it was caught in the CI run of f688315, but a fault's corners run one after another and its three ``blocks`` runs took 26 minutes at the end of CI, so it stays aimed at ``fine_loop``.
   * - F23
     - ``model_agreement`` compares the model with behavioural blocks fitted from the same measurement (0.05 % at tt), which cannot show the model's error against transistors.
     - medium
     - The ``loop`` bench also runs the model from the code, start frequency and TDC phase of its ten transistor cycles, with the same gains and switch edge, and prints the cycle-by-cycle difference in % of the start offset (``pair_model_mismatch_pct`` and its rms) at every corner.
     - ``loop`` at three corners: in the CI run of 21c0c34 the ten cycles differed from the model by at most 4.35, 11.8 and 3.31 % of the offset (tt, ss_hot, ff_cold); the README gives the row and this figure, each with its run (generated by ``doc/results.py``).
   * - F24
     - The logic's setup slack before placement is +1.07 ns at ss_100C_1v60 on the half-cycle path.
     - medium
     - The ``logic_flow`` bench takes ``rtl/`` through the stock OpenROAD flow for sky130hd (``flow/``: ``CORNERS = slow fast`` with the ss_100C_1v60 and ff_n40C_1v95 Liberty, 0.1 ns of hold margin, 5 % derate in the SDC, whose ``tdc_q`` input delay is the ``tdc_sweep`` settling figure and whose code outputs carry ``codereg``'s measured setup and hold), then times the routed netlist with its parasitics one corner at a time, checks DRC in the kit's KLayout deck, LVS as Magic's extraction against the netlist in Netgen, and antennas. The half-cycle path from the falling-edge capture stays the worst path; no RTL change was needed.
     - ``logic_flow`` (rows ``flow_setup``, ``flow_hold``, ``flow_drc``, ``flow_lvs``, ``flow_antenna``): on commit bc9207b (``signoff sim ... logic_flow``) +0.719 ns setup at the slow corner and +0.135 ns hold at the fast corner, 0 DRC markers, LVS matched, 0 antenna violations; the README gives the CI run's figures. The cell count (2718 against 2500) and the power from gate-level activity (1.04 mW against about 0.4 mW) stay on ``signoff/pending`` (``logic-budget``, four attempts in ``doc/attempts/``).
   * - F25
     - The DCO's top band reaches 673 MHz at ss_hot on estimated wire loads, 5 % over 640 MHz, and a drawn ring runs slower.
     - medium
     - Open: size the top band for drawn loads before the DCO is drawn.
     - Open: ``dco_fmax`` on the drawn DCO.
   * - F26 to F30
     - The changed plan's release, fast restore, hop width, hop blanking and hop validity each fail a case worked through it (one-shot release creeps at H/32, a 14-16 µs droop ends up to 8 % fast, W measured mid-range misses by 10-32 %, the freeze blanks the hop, W wraps at band 31).
     - high
     - Open, with F19.
     - Open: the cases named in the review, around the model at three fits.
   * - F31
     - The ring's random jitter estimate (0.125 ps a cycle at 640 MHz) sits at the thermal limit quoted for CMOS rings.
     - low
     - Open: a second route for the estimate and its figure of merit.
     - Open.
   * - F32
     - CLK_Q's duty-cycle sigma is 1.5-1.6 times CLK_I's, and its 3σ reaches 51.39 % at ss_hot against 51.5 %.
     - medium
     - Open.
     - Open: ``quad_mc`` at five corners with σ_Q / σ_I.
   * - F33
     - The documents contradicted the RTL and the run: CTRL's mode values, the README's jitter paragraph (0.511 ps and three parts against the table's 0.5398 ps and a two-part sum), figures from before the drawn divider quoted as current, ``quad_en`` drawn into ``codereg``.
     - low
     - ``doc/logic.md`` corrected against the RTL (0 and 3 manual, 1 adaptive, 2 fallback, and the other fields checked). The jitter paragraph is generated by ``doc/results.py`` from the run and checked against the row's own sum. Figures in ``doc/convergence.md``, ``doc/failures.md`` and ``doc/loop-all.md`` name their runs, and the whole transistor loop is stated to predate the drawn divider. The block diagram follows the top.
     - ``doc/results.py`` and its tests (``tests/doc/test_results.py``: a known answer, a row made another way and a missing figure fail); reading.
   * - F34 to F36
     - The watchdog's retry budget never clears; the calibration's gain errors stack; the bandwidth rows read -6 to +14 % off the linear -3 dB point.
     - medium
     - Open.
     - Open.
   * - F37
     - No single top for an integrator, and the behaviour at the pins left unstated: directions and domains, the register port's protocol and clock crossing, how long the outputs stop on a search or a large TARGET change, and what happens when the reference stops.
     - low
     - ``doc/datasheet.md`` gives the pins of both tops and the nets that join them (direction, domain, use), the register map checked against ``rtl/registers.sv``, the register port as a synchronous bus on ``ref_clk``, the outputs' hold on a search with the held times of the logic tests, and the loss of the reference (the code register holds, the DCO runs on at the last code, ``lock`` keeps its value, no detector). An IP top with a Verilog model of the analog part is not built.
     - ``tests/doc/test_datasheet.py`` (the generated results table: a known table, missing and garbled inputs fail); the held times come from ``logic_tests``' cases ``target_large_change_search`` and ``watchdog_search_after_lock`` in the CI run of 3f04bd8; the reference-loss paragraph follows from the blocks' clocking and no bench runs it.
