* codereg_setup: setup and hold of the code register's flops at ss_hot

*---- Include ------------------------------------------------------------------
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice ss
.include {PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {ROOT}/spice/codereg.spice
.temp 125

*---- Options ------------------------------------------------------------------
.options method=trap

*---- Parameters ---------------------------------------------------------------
* ss at 1.71 V and 125 C, the ss_hot corner. ref_clk has 190 ps ramps
* (150 ps 10-90 %) through 100 Ohm, as in codereg_skew. Rising edges at
* 5 ns and 15 ns: the first clears fine bit 0, the second captures a data
* edge placed at 15 ns plus offset (negative: before the clock).
* The data comes from a sky130_fd_sc_hd__buf_2 into 20 fF of wire, as the
* logic's outputs do.
.param vdd=1.71
.param ramp=190p
.param offset=-2n
.param rise=1

*---- Sources ------------------------------------------------------------------
Vdd VDD 0 {vdd}
Vck src 0 PULSE(0 {vdd} {5n-ramp/2} {ramp} {ramp} {5n-ramp} 10n)
Rck src clk 100
Ccl clk 0 10f
Vd din 0 PWL(0 {vdd*(1-rise)} {15n+offset-50p} {vdd*(1-rise)} {15n+offset+50p} {vdd*rise})

*---- DUT ----------------------------------------------------------------------
XD din 0 0 VDD VDD d0 sky130_fd_sc_hd__buf_2
Cd0 d0 0 20f
Xdut clk 0 0 0 0 0 d0 0 0 0 0 0 0 0 0 0
+ b0 b1 b2 b3 b4 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 VDD 0 codereg

*---- Control ------------------------------------------------------------------
* For each data direction: clk-to-q with 2 ns of setup, then a bisection on
* the offset of the data's mid-swing at d0 from the clock's, for the latest
* change that still leaves clk-to-q within 10 % of it (setup), and the
* earliest change after the edge that the flop no longer takes (hold).
* Each tran makes a new current plot, so the search keeps its state in
* shell variables (set) and uses vectors only within one run.
.control
set num_threads=1
set vh = 0.855
set setup_worst = -1
set hold_worst = -1
foreach direction 1 0
  alterparam rise = $direction

  * clk-to-q with ample setup
  alterparam offset = -2e-9
  reset
  tran 2p 18n
  meas tran t_clk when v(clk)=$vh rise=2
  meas tran t_q when v(q0)=$vh cross=last
  let limit = 1.1*(t_q - t_clk)
  set limit = "$&limit"

  * setup: latest offset that passes
  set early = -1e-9
  set late = 0.3e-9
  set setup_here = 1
  foreach round 1 2 3 4 5 6 7 8 9 10 11 12 13
    let middle = ($early + $late)/2
    set middle = "$&middle"
    alterparam offset = $middle
    reset
    tran 2p 18n
    meas tran t_clk when v(clk)=$vh rise=2
    meas tran t_d when v(d0)=$vh cross=1
    let q_final = v(q0)[length(v(q0))-1]
    let passed = 0
    if ((q_final gt $vh) and ($direction eq 1)) or ((q_final lt $vh) and ($direction eq 0))
      meas tran t_q when v(q0)=$vh cross=last
      if (t_q - t_clk) le $limit
        let passed = 1
      end
    end
    if passed
      set early = "$middle"
      let margin = t_clk - t_d
      set setup_here = "$&margin"
    else
      set late = "$middle"
    end
  end
  let worst = max($setup_worst, $setup_here)
  set setup_worst = "$&worst"

  * hold: earliest change after the edge that is not taken
  set early = -0.3e-9
  set late = 1.5e-9
  set hold_here = 1
  foreach round 1 2 3 4 5 6 7 8 9 10 11 12 13
    let middle = ($early + $late)/2
    set middle = "$&middle"
    alterparam offset = $middle
    reset
    tran 2p 18n
    meas tran t_clk when v(clk)=$vh rise=2
    meas tran t_d when v(d0)=$vh cross=1
    let q_final = v(q0)[length(v(q0))-1]
    if ((q_final lt $vh) and ($direction eq 1)) or ((q_final gt $vh) and ($direction eq 0))
      set late = "$middle"
      let margin = t_d - t_clk
      set hold_here = "$&margin"
    else
      set early = "$middle"
    end
  end
  let worst = max($hold_worst, $hold_here)
  set hold_worst = "$&worst"
end
let setup_ps = 1e12*$setup_worst
let hold_ps = 1e12*$hold_worst
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
quit
.endc
.end
