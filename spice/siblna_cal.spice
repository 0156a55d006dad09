.subckt siblna_cal_dig CLK RST_N CMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CAL_EN DONE

* input bridges
ain [CMP RST_N CLK] [cmp_d rst_n_d clk_d] cal_in

* logic
* d_cosim maps the first element of a vector port to the msb of the Verilog
* port, so both lists are written msb first: din = {cmp, rst_n, clk} and
* dout = {done, cal_en, code[5:0]}.
alogic [cmp_d rst_n_d clk_d]
+ [done_d cal_en_d code5_d code4_d code3_d code2_d code1_d code0_d] cal_logic

* output bridges
aout [done_d cal_en_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [DONE CAL_EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] cal_out

* one threshold and no band: an analog time point between two thresholds makes the bridge
* send X, and Verilog counts 0 to X and X to 1 as two rising edges, which skipped steps
* of the search whenever a step landed on a clock edge
.model cal_in adc_bridge (in_low={vdd*0.5} in_high={vdd*0.5}
+ rise_delay=20p fall_delay=20p)
* siblna_cal.vvp (make cal) must be linked into the working directory. When it
* is missing, Icarus only reports that it cannot open the file and the
* transient then hangs, so run the deck under a timeout.
.model cal_logic d_cosim (simulation="ivlng" sim_args=["siblna_cal.vvp"]
+ delay=300p)
.model cal_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd*0.5}
+ input_load=2f t_rise=100p t_fall=100p)

.ends siblna_cal_dig
