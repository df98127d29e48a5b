* Calibration logic, the Icarus build of sar_cal run by d_cosim
.subckt cal_logic clk_d en_d dec_d code0_d code1_d code2_d code3_d code4_d done_d
+ cmp_en_d sense_en_d track_d ovr_d code_in0_d code_in1_d code_in2_d code_in3_d
+ code_in4_d vdd vss

* inputs
* One threshold at half supply, so that no unknown state ever reaches Icarus.
Acal_in [code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d ovr_d track_d dec_d en_d clk_d]
+ [code_in4_dig code_in3_dig code_in2_dig code_in1_dig code_in0_dig ovr_dig track_dig dec_dig
+ en_dig clk_dig] cal_adc
.model cal_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)

* logic, vector bits in MSB first
* ngspice folds this line to lower case, path included, so a root with capitals
* would not open. signoff links the .vvp (make rtl) into the run folder of a plain
* deck and names it from there, and the command benches copy it there
* (bench::logic_text).
Acal_search [code_in4_dig code_in3_dig code_in2_dig code_in1_dig code_in0_dig ovr_dig
+ track_dig dec_dig en_dig clk_dig]
+ [sense_en_dig cmp_en_dig done_dig code4_dig code3_dig code2_dig code1_dig code0_dig]
+ cal_search
.model cal_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cal.vvp"]
+ delay=100p

* breakpoints 10 ps after every rising CLK with EN high and every EN edge
* Icarus cannot go back in time. When the outputs change more than d_cosim's
* delay before the end of a step, d_cosim has the step redone to just past the
* change, and a rejection of that shorter step went back behind Icarus (design
* note "Time reversal in the calibration transient"). Only a rising CLK with EN
* high and a falling EN move the outputs, so a step that ends 10 ps after each
* keeps every change within its step. The marks' ramps last 1 s, so that their
* ends set no breakpoints within a run.
Acal_clock_mark en_dig en_dig clk_dig NULL NULL clk_mark NULL cal_toggle
.model cal_toggle d_jkff(clk_delay=5p rise_delay=5p fall_delay=5p)
Acal_enable_mark en_dig en_mark cal_follow
.model cal_follow d_buffer(rise_delay=10p fall_delay=10p)
Acal_mark [clk_mark en_mark] [clk_mark_a en_mark_a] cal_mark
.model cal_mark dac_bridge(out_low=0 out_high=1 t_rise=1 t_fall=1)

* outputs
* The bridge drives from the global ground, so vss must be that node.
Acal_out [sense_en_dig cmp_en_dig done_dig code4_dig code3_dig code2_dig code1_dig code0_dig]
+ [sense_en_d cmp_en_d done_d code4_d code3_d code2_d code1_d code0_d] cal_dac
.model cal_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=200p t_fall=200p)
.ends cal_logic
