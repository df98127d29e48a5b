inabsorb logic interface: settling of every output after its input's edge

Vdd vdd 0 {vdd}

* Inputs: every one rises at 2 ns and falls at 7 ns in 100 ps. cmp_en_d is high
* while CLK toggles, so that cmp_clk follows CLK, and then falls at 12 ns and
* rises at 17 ns while CLK is low.
.param t1=2n t2=7n tr=100p
Vclk clk 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Ven en 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vdec dec 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vdone done_d 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vsense sense_en_d 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vc0 code0_d 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vc1 code1_d 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vc2 code2_d 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vc3 code3_d 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vc4 code4_d 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vtrack track 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vovr ovr 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vcode_in0 code_in0 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vcode_in1 code_in1 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vcode_in2 code_in2 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vcode_in3 code_in3 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vcode_in4 code_in4 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vcmp cmp_en_d 0 pwl(0 {vdd} 12n {vdd} {12n+tr} 0 17n 0 {17n+tr} {vdd})

Xdut clk en code0 code1 code2 code3 code4 done
+ track ovr code_in0 code_in1 code_in2 code_in3 code_in4
+ clk_d en_d dec_d code0_d code1_d code2_d code3_d code4_d done_d cmp_en_d sense_en_d
+ track_d ovr_d code_in0_d code_in1_d code_in2_d code_in3_d code_in4_d
+ dec code0_a code0_a_b code1_a code1_a_b code2_a code2_a_b code3_a code3_a_b
+ code4_a code4_a_b en_a en_a_b sense_en sense_en_b cmp_clk vdd 0 logic_io

* Loads of the circuit
* pins CODE0 to CODE4 and DONE
Cpin0 code0 0 1p
Cpin1 code1 0 1p
Cpin2 code2 0 1p
Cpin3 code3 0 1p
Cpin4 code4 0 1p
Cpin5 done 0 1p
* DAC bit switches with their wiring
Cdac0 code0_a 0 30f
Cdac1 code1_a 0 30f
Cdac2 code2_a 0 30f
Cdac3 code3_a 0 30f
Cdac4 code4_a 0 30f
Cdacb0 code0_a_b 0 30f
Cdacb1 code1_a_b 0 30f
Cdacb2 code2_a_b 0 30f
Cdacb3 code3_a_b 0 30f
Cdacb4 code4_a_b 0 30f
* power-down gates of the DAC and bias
Cen en_a 0 100f
Cenb en_a_b 0 100f
* gm sensor enable: sense_en_b drives the header, the same device as in the sensor
Csense sense_en 0 50f
XMheader vdd sense_en_b vdd vdd sg13_lv_pmos w=720u l=0.13u ng=36
* StrongARM clock
Ccmp cmp_clk 0 50f
* bridge inputs of the logic
Cclk clk_d 0 5f
Cend en_d 0 5f
Cdecd dec_d 0 5f
Ctrack track_d 0 5f
Covr ovr_d 0 5f
Ccode_in0 code_in0_d 0 5f
Ccode_in1 code_in1_d 0 5f
Ccode_in2 code_in2_d 0 5f
Ccode_in3 code_in3_d 0 5f
Ccode_in4 code_in4_d 0 5f

.control
* For each output and each edge of its input, the time from the input's 50%
* crossing to the last time the output enters the band within 10% of the rail
* it ends on. The output must start on the other rail and end on its own, and
* every measure must find its point, or no figure is printed.
save all
tran 0.1n 22n
meas tran vsup find v(vdd) at=1n
let thr_lo = 0.1 * vsup
let thr_hi = 0.9 * vsup
let thr_mid = 0.5 * vsup
* input edges at 50%: every input rises at 2.05 ns and falls at 7.05 ns, and
* cmp_en_d falls at 12.05 ns and rises at 17.05 ns
compose t_edge values 2.05e-9 7.05e-9 12.05e-9 17.05e-9
set bad = 0
foreach input clk en dec done_d sense_en_d code0_d code1_d code2_d code3_d code4_d
+ track ovr code_in0 code_in1 code_in2 code_in3 code_in4 cmp_en_d
  let k = 0
  let k0 = 0
  strcmp is_cmp $input cmp_en_d
  if $is_cmp eq 0
    let k = 2
    let k0 = 2
  end
  while k lt k0 + 2
    let ts = t_edge[k] - 1e-9
    let te = t_edge[k] + 1e-9
    let t_in = -1
    meas tran t_in when v($input)=thr_mid cross=1 from=$&ts to=$&te
    let miss = abs(t_in - t_edge[k])
    if miss gt 1e-12
      echo "io_edges: input $input has no 50% crossing at the planned edge"
      set bad = 1
    end
    let k = k + 1
  end
end

set worst_name = none
let worst = 0
foreach out code0 code1 code2 code3 code4 done code0_a code1_a code2_a code3_a code4_a
+ code0_a_b code1_a_b code2_a_b code3_a_b code4_a_b clk_d en_d dec_d en_a en_a_b
+ sense_en sense_en_b track_d ovr_d code_in0_d code_in1_d code_in2_d code_in3_d code_in4_d
+ cmp_clk
  let kmax = 2
  strcmp is_cmp $out cmp_clk
  if $is_cmp eq 0
    let kmax = 4
  end
  let k = 0
  while k lt kmax
    let t_in = t_edge[k]
    let ts = t_in - 0.05e-9
    let te = t_in + 4.8e-9
    let v_pre = -1
    let v_end = -1
    meas tran v_pre find v($out) at=$&ts
    meas tran v_end find v($out) at=$&te
    let thr = thr_hi
    let start_ok = v_pre lt thr_lo
    let end_ok = v_end gt thr_hi
    if v_end lt thr_lo
      let thr = thr_lo
      let start_ok = v_pre gt thr_hi
      let end_ok = 1
    end
    if start_ok * end_ok eq 0
      echo "io_edges: $out does not go from one rail to the other after the edge at $&t_in s"
      set bad = 1
    else
      let t_set = -1
      meas tran t_set when v($out)=$&thr cross=last from=$&ts to=$&te
      if t_set lt 0
        echo "io_edges: $out never enters its band after the edge at $&t_in s"
        set bad = 1
      else
        let settle = (t_set - t_in) * 1e9
        echo "settle $out after the edge at $&t_in s: $&settle ns"
        if settle gt worst
          let worst = settle
          set worst_name = "$out after the edge at $&t_in s"
        end
      end
    end
    let k = k + 1
  end
end
if $bad eq 1
  echo "io_edges: a measure failed, no figure"
  quit 1
end
echo "slowest output: $worst_name"
echo "settle_max_ns = $&worst"
.endc
.end
