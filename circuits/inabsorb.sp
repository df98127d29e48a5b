* inabsorb: analog top and calibration logic
.subckt inabsorb inp inn outp outn vdd vss iref clk en done code0 code1 code2 code3 code4
+ track ovr code_in0 code_in1 code_in2 code_in3 code_in4
Xanalog inp inn outp outn vdd vss iref clk en done code0 code1 code2 code3 code4
+ track ovr code_in0 code_in1 code_in2 code_in3 code_in4
+ clk_d en_d dec_d code0_d code1_d code2_d code3_d code4_d done_d cmp_en_d sense_en_d
+ track_d ovr_d code_in0_d code_in1_d code_in2_d code_in3_d code_in4_d
+ inabsorb_analog
Xlogic clk_d en_d dec_d code0_d code1_d code2_d code3_d code4_d done_d cmp_en_d sense_en_d
+ track_d ovr_d code_in0_d code_in1_d code_in2_d code_in3_d code_in4_d vdd vss cal_logic
.ends inabsorb
