DONE and CODE held from 700 ns, for the chain deck's gate before the tone

* tests/steps.test sets the levels and puts the deck's gate lines before the
* else. CODE[4:0] changes at 100 ns, so the gate must read the last point.
.param vdd=1.2 done=1.2 bit0=1.2 bit1=1.2 bit2=0 bit3=1.2 bit4=0
.csparam half_supply={vdd/2}
Vdone done 0 PWL(0 0 700n 0 701n {done})
Vcode0 code0 0 PWL(0 {vdd-bit0} 100n {vdd-bit0} 101n {bit0})
Vcode1 code1 0 PWL(0 {vdd-bit1} 100n {vdd-bit1} 101n {bit1})
Vcode2 code2 0 PWL(0 {vdd-bit2} 100n {vdd-bit2} 101n {bit2})
Vcode3 code3 0 PWL(0 {vdd-bit3} 100n {vdd-bit3} 101n {bit3})
Vcode4 code4 0 PWL(0 {vdd-bit4} 100n {vdd-bit4} 101n {bit4})
Rdone done 0 1k
Rcode0 code0 0 1k
Rcode1 code1 0 1k
Rcode2 code2 0 1k
Rcode3 code3 0 1k
Rcode4 code4 0 1k

.control
save v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
tran 5n 745.5n
echo "gate: tone"
else
echo "gate: none"
end
.endc
.end
