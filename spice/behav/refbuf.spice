* refbuf (behavioural): reference input buffer, switching at mid-supply, with
* 150 ps of delay and 80 ps output edges (the plan asks <= 100 ps).
.subckt refbuf in out VDD VSS
Ain [in] [din] rin
.model rin adc_bridge in_low={behav_vdd/2} in_high={behav_vdd/2} rise_delay=150p fall_delay=150p
Aout [din] [out] rout
.model rout dac_bridge out_low=0 out_high={behav_vdd} t_rise=80p t_fall=80p
.ends refbuf
