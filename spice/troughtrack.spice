* troughtrack: top of the adaptive fabric clock
*
* Wires the seven leaf blocks. It is not a signoff cell, since a listed parent
* would hide its children: the loop deck includes it after the cells.
* The 0.5 pF fabric loads on CLK_I and CLK_Q belong to the deck.
* Wire loads are 0.2 fF/um of planned length, at least 2 fF. The ring's taps
* carry their 15 fF inside spice/dco.spice and the code register its output
* wires inside spice/codereg.spice, so the top adds none for those nets.
* Floorplan: ring in the middle; tdc, prediv and codereg abutting it on the
* reference side; quad on the ph0 side; refbuf beside the tdc; the logic
* about 100 um away.
.subckt troughtrack REF_IN CLK_I CLK_Q band_d0 band_d1 band_d2 band_d3 band_d4
+ fine_d0 fine_d1 fine_d2 fine_d3 fine_d4 fine_d5 fine_d6 fine_d7 fine_d8 fine_d9 quad_en
+ tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7 tdc_q8 tdc_q9
+ tdc_q10 tdc_q11 tdc_q12 tdc_q13 tdc_q14 tdc_q15 tdc_q16 tdc_q17 tdc_q18 tdc_q19
+ ref_clk por_n VDD VSS

* blocks
Xref REF_IN ref_clk VDD VSS refbuf
Xpor por_n VDD VSS por
Xcode ref_clk band_d0 band_d1 band_d2 band_d3 band_d4
+ fine_d0 fine_d1 fine_d2 fine_d3 fine_d4 fine_d5 fine_d6 fine_d7 fine_d8 fine_d9
+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ VDD VSS codereg
Xdco por_n band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5
+ fine6 fine7 fine8 fine9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 VDD VSS dco
Xpre ph0 ph4 por_n a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 VDD VSS prediv
Xtdc ref_clk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5
+ tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7 tdc_q8 tdc_q9
+ tdc_q10 tdc_q11 tdc_q12 tdc_q13 tdc_q14 tdc_q15 tdc_q16 tdc_q17 tdc_q18 tdc_q19
+ VDD VSS tdc
Xquad ph0 quad_en por_n CLK_I CLK_Q VDD VSS quad

* reference and reset nets
CwREF  REF_IN  VSS 4f    $ pad side to refbuf, 20 um
CwREFC ref_clk VSS 30f   $ refbuf to the tdc's tree root and codereg (50 um) and to the logic (100 um)
CwPOR  por_n   VSS 30f   $ por to dco en, prediv and quad clears and the logic, 150 um

* counter bits, prediv abutting the tdc: 15 um each
Cwa0 a0 VSS 2f
Cwa1 a1 VSS 2f
Cwa2 a2 VSS 2f
Cwa3 a3 VSS 2f
Cwa4 a4 VSS 2f
Cwa5 a5 VSS 2f
Cwb0 b0 VSS 2f
Cwb1 b1 VSS 2f
Cwb2 b2 VSS 2f
Cwb3 b3 VSS 2f
Cwb4 b4 VSS 2f
Cwb5 b5 VSS 2f

* next code from the logic to codereg: 100 um each
Cwband0 band_d0 VSS 20f
Cwband1 band_d1 VSS 20f
Cwband2 band_d2 VSS 20f
Cwband3 band_d3 VSS 20f
Cwband4 band_d4 VSS 20f
Cwfine0 fine_d0 VSS 20f
Cwfine1 fine_d1 VSS 20f
Cwfine2 fine_d2 VSS 20f
Cwfine3 fine_d3 VSS 20f
Cwfine4 fine_d4 VSS 20f
Cwfine5 fine_d5 VSS 20f
Cwfine6 fine_d6 VSS 20f
Cwfine7 fine_d7 VSS 20f
Cwfine8 fine_d8 VSS 20f
Cwfine9 fine_d9 VSS 20f
CwQEN quad_en VSS 20f   $ logic to quad, 100 um

* sampler outputs to the logic: 100 um each
Cwq0  tdc_q0  VSS 20f
Cwq1  tdc_q1  VSS 20f
Cwq2  tdc_q2  VSS 20f
Cwq3  tdc_q3  VSS 20f
Cwq4  tdc_q4  VSS 20f
Cwq5  tdc_q5  VSS 20f
Cwq6  tdc_q6  VSS 20f
Cwq7  tdc_q7  VSS 20f
Cwq8  tdc_q8  VSS 20f
Cwq9  tdc_q9  VSS 20f
Cwq10 tdc_q10 VSS 20f
Cwq11 tdc_q11 VSS 20f
Cwq12 tdc_q12 VSS 20f
Cwq13 tdc_q13 VSS 20f
Cwq14 tdc_q14 VSS 20f
Cwq15 tdc_q15 VSS 20f
Cwq16 tdc_q16 VSS 20f
Cwq17 tdc_q17 VSS 20f
Cwq18 tdc_q18 VSS 20f
Cwq19 tdc_q19 VSS 20f

* outputs, quad's buffers to the pins
CwI CLK_I VSS 4f   $ 20 um
CwQ CLK_Q VSS 4f
.ends troughtrack
