* troughtrack loop bench, tap loads: @TITLE@
* The blocks the ring's taps drive in the top (tdc samplers and dummies,
* prediv clocks, quad clock), each tap stepped through a 0 V sense source; the
* charge each draws over an edge, over VDD, is the capacitance the DCO
* measurement hangs on that tap. Placeholders @NAME@ are filled by
* bench/loop/closedloop.py.

* ---- Include ----------------------------------------------------------------
@INCLUDES@

* ---- Options ----------------------------------------------------------------
.options method=trap

* ---- Sources ----------------------------------------------------------------
VDD VDD 0 @VDD@
VSS VSS 0 0
Vref ref 0 0
Vrst rst_n 0 @VDD@
Ven en 0 0
@TAPS@

* ---- DUT --------------------------------------------------------------------
Xpre ph0 ph4 rst_n a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 VDD VSS prediv
Xtdc ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 VDD VSS tdc
Xquad ph0 en rst_n i q VDD VSS quad

* ---- Measures ---------------------------------------------------------------
* Charge on the rise (2 to 4 ns) and on the fall (6 to 8 ns) of each tap
@MEASURES@

* ---- Control ----------------------------------------------------------------
.control
tran 1p 8n 0 5p
.endc
.end
