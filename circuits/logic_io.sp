* Interface buffers between the calibration logic, the pins and the analog blocks

* CMOS inverter, L = 0.13 um
* PMOS twice the NMOS width, because its on-current per um is about half (0.21 against
* 0.40 mA/um at tt), which keeps the rising and falling edges close
.subckt io_inv in out vdd vss wn=0.5u wp=1u ng=1
XMn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
XMp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends io_inv

* CMOS NOR2, L = 0.13 um
* Input b is on the PMOS next to the output, so an edge on b does not have to charge
* the node between the series PMOS first.
.subckt io_nor2 a b out vdd vss wn=1u wp=4u ng=1
XMna out a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
XMnb out b vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
XMpa stack a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
XMpb out b stack vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends io_nor2

* ngspice folds node names to lower case, so the analog code outputs are named codeN_a
* and codeN_a_b to keep them apart from the pins CODE0 to CODE4.
.subckt logic_io CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 DONE
+ TRACK OVR CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4
+ clk_d en_d dec_d code0_d code1_d code2_d code3_d code4_d done_d cmp_en_d sense_en_d
+ track_d ovr_d code_in0_d code_in1_d code_in2_d code_in3_d code_in4_d
+ dec code0_a code0_a_b code1_a code1_a_b code2_a code2_a_b code3_a code3_a_b
+ code4_a code4_a_b en_a en_a_b sense_en sense_en_b cmp_clk vdd vss

* CLK pin
* small input stage, so the pin sees about 4 fF
Xclk1 CLK clk_b vdd vss io_inv wn=1u wp=2u
* drives the bridge and 14 um of NOR gate in well under 100 ps
Xclk2 clk_b clk_d vdd vss io_inv wn=2u wp=4u

* EN pin
* small input stage, it drives only 7.5 um of gate
Xen1 EN en_b vdd vss io_inv wn=1u wp=2u
* the bridge is its only load
Xen2 en_b en_d vdd vss io_inv wn=0.5u wp=1u
* power-down gates of the analog blocks, about 100 fF each way in 200 ps
Xen3 en_b en_a vdd vss io_inv wn=2u wp=4u
Xen4 en_a en_a_b vdd vss io_inv wn=2u wp=4u

* comparator decision
* near-minimum gates, to load the SR latch lightly
Xdec1 dec dec_b vdd vss io_inv wn=0.5u wp=1u
Xdec2 dec_b dec_d vdd vss io_inv wn=0.5u wp=1u

* code bits
* codeN_a_b drives the pin driver (18 um of gate), the true stage and its DAC switches,
* about 80 fF in all, and codeN_a drives the DAC switches alone. The pin driver takes
* 1 pF in 0.9 ns (10 to 90 percent) at ss_hot, within 2 ns with margin for the wiring.
Xc0b code0_d code0_a_b vdd vss io_inv wn=2u wp=4u
Xc0a code0_a_b code0_a vdd vss io_inv wn=2u wp=4u
Xc0p code0_a_b CODE0 vdd vss io_inv wn=6u wp=12u ng=4
Xc1b code1_d code1_a_b vdd vss io_inv wn=2u wp=4u
Xc1a code1_a_b code1_a vdd vss io_inv wn=2u wp=4u
Xc1p code1_a_b CODE1 vdd vss io_inv wn=6u wp=12u ng=4
Xc2b code2_d code2_a_b vdd vss io_inv wn=2u wp=4u
Xc2a code2_a_b code2_a vdd vss io_inv wn=2u wp=4u
Xc2p code2_a_b CODE2 vdd vss io_inv wn=6u wp=12u ng=4
Xc3b code3_d code3_a_b vdd vss io_inv wn=2u wp=4u
Xc3a code3_a_b code3_a vdd vss io_inv wn=2u wp=4u
Xc3p code3_a_b CODE3 vdd vss io_inv wn=6u wp=12u ng=4
Xc4b code4_d code4_a_b vdd vss io_inv wn=2u wp=4u
Xc4a code4_a_b code4_a vdd vss io_inv wn=2u wp=4u
Xc4p code4_a_b CODE4 vdd vss io_inv wn=6u wp=12u ng=4

* DONE pin
* pre-driver sees only the pin driver's 18 um of gate
Xdone1 done_d done_b vdd vss io_inv wn=1u wp=2u
* same pin driver as the code bits
Xdone2 done_b DONE vdd vss io_inv wn=6u wp=12u ng=4

* sensor enable
* sense_en_b drives the header's 720 um of gate, about 0.84 pF through a full
* swing, so it takes the pin driver's size to settle within 2 ns at ss_hot
Xsense1 sense_en_d sense_en_b vdd vss io_inv wn=6u wp=12u ng=4
Xsense2 sense_en_b sense_en vdd vss io_inv wn=2u wp=4u

* comparator clock, high while CLK is low and CMP_EN is high
* slow path, CMP_EN settles 25 ns before CLK falls
Xcmp1 cmp_en_d cmp_en_b vdd vss io_inv wn=1u wp=2u
* 50 fF of StrongARM clock in 80 ps at tt and 120 ps at ss_hot through the series PMOS
Xcmp2 cmp_en_b clk_d cmp_clk vdd vss io_nor2 wn=2u wp=12u ng=4

* mode pins TRACK, OVR and CODE_IN0 to CODE_IN4
* near-minimum input stages, so each pin takes about 5 fF with its wiring
Xtrack_1 TRACK track_b vdd vss io_inv wn=0.5u wp=1u
Xovr_1 OVR ovr_b vdd vss io_inv wn=0.5u wp=1u
Xcode_in0_1 CODE_IN0 code_in0_b vdd vss io_inv wn=0.5u wp=1u
Xcode_in1_1 CODE_IN1 code_in1_b vdd vss io_inv wn=0.5u wp=1u
Xcode_in2_1 CODE_IN2 code_in2_b vdd vss io_inv wn=0.5u wp=1u
Xcode_in3_1 CODE_IN3 code_in3_b vdd vss io_inv wn=0.5u wp=1u
Xcode_in4_1 CODE_IN4 code_in4_b vdd vss io_inv wn=0.5u wp=1u
* the bridge is the only load of each output stage
Xtrack_2 track_b track_d vdd vss io_inv wn=0.5u wp=1u
Xovr_2 ovr_b ovr_d vdd vss io_inv wn=0.5u wp=1u
Xcode_in0_2 code_in0_b code_in0_d vdd vss io_inv wn=0.5u wp=1u
Xcode_in1_2 code_in1_b code_in1_d vdd vss io_inv wn=0.5u wp=1u
Xcode_in2_2 code_in2_b code_in2_d vdd vss io_inv wn=0.5u wp=1u
Xcode_in3_2 code_in3_b code_in3_d vdd vss io_inv wn=0.5u wp=1u
Xcode_in4_2 code_in4_b code_in4_d vdd vss io_inv wn=0.5u wp=1u
.ends logic_io
