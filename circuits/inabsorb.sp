* inabsorb: analog top and calibration logic
.subckt inabsorb inp inn outp outn vdd vss iref clk en done code0 code1 code2 code3 code4
Xanalog inp inn outp outn vdd vss iref clk en done code0 code1 code2 code3 code4
+ clk_d en_d dec_d code0_d code1_d code2_d code3_d code4_d done_d cmp_en_d sense_en_d
+ inabsorb_analog
Xlogic clk_d en_d dec_d code0_d code1_d code2_d code3_d code4_d done_d cmp_en_d sense_en_d
+ vss vss vss vss vss vss vss vdd vss cal_logic
.ends inabsorb
