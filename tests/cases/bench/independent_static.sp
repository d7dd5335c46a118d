* Independent static deck of the first chb_lsup_dcvs_1 sizing, A held low and high

.include corner.inc
.include dut.spi

.csparam vddl = {vddl}

VH vdd 0 {vdd}
VL vddl 0 {vddl}
VA a 0 0
XDUT a x vddl vdd 0 chb_lsup_dcvs_1

.control
set num_threads = 1

* A held low
op
let p_low = -(v(vdd)*i(VH) + v(vddl)*i(VL) + v(a)*i(VA))
echo "RESULT static_low $&p_low"
let x_at_low = v(x)
echo "RESULT x_at_low $&x_at_low"

* A held high
alter VA dc = $&vddl
op
let p_high = -(v(vdd)*i(VH) + v(vddl)*i(VL) + v(a)*i(VA))
echo "RESULT static_high $&p_high"
let x_at_high = v(x)
echo "RESULT x_at_high $&x_at_high"
.endc

.end
