* chb_lsup_dcvs_1 at power-up, VDDL and A held at 0 V while VDD ramps up

.include corner.inc
.include dut.spi

.param tramp = 10u
.param tend = 100u
.csparam tend = {tend}

VH vdd 0 pwl(0 0 {tramp} {vdd})
VL vddl 0 0
VA a 0 0
XDUT a x vddl vdd 0 chb_lsup_dcvs_1
CL x 0 100f

.control
set num_threads = 1
tran 10n $&tend
meas tran x_end find v(x) at=$&tend
echo "RESULT x_end $&x_end"
.endc

.end
