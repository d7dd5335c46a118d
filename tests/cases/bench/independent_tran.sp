* Independent transient deck of the first chb_lsup_dcvs_1 sizing, 0.1 pF on X

.include corner.inc
.include dut.spi

.param tedge = 2n
.param tstart = {period/4}
.csparam vdd = {vdd}
.csparam vddl = {vddl}
.csparam period = {period}
.csparam tedge = {tedge}

VH vdd 0 {vdd}
VL vddl 0 {vddl}
VA a 0 pulse(0 {vddl} {tstart} {tedge} {tedge} {period/2-tedge} {period})
XDUT a x vddl vdd 0 chb_lsup_dcvs_1
CL x 0 100f

.control
set num_threads = 1

* times in the second period
let t2 = period
let t_fall = 1.75*period
let t_next = 2.25*period
let t_stop = 2.25*period + tedge
let t_step = period/2000
let a_mid = vddl/2
let x_mid = vdd/2

tran $&t_step $&t_stop

* delays, A at 50 % of VDDL to the next X crossing of 50 % of VDD
let tpd_lh = -1
let tpd_hl = -1
meas tran a_rise when v(a)=$&a_mid rise=1 td=$&t2
meas tran a_fall when v(a)=$&a_mid fall=1 td=$&t2
meas tran x_rise when v(x)=$&x_mid rise=1 td=$&a_rise
meas tran x_fall when v(x)=$&x_mid fall=1 td=$&a_fall
if length(x_rise) > 0
  let tpd_lh = x_rise - a_rise
end
if length(x_fall) > 0
  let tpd_hl = x_fall - a_fall
end

* X just before the next edge of A, half a period after each edge
meas tran x_high find v(x) at=$&t_fall
meas tran x_low find v(x) at=$&t_next

* cross-coupled node N at the same times, to see that the latch has settled
meas tran n_high find v(xdut.n) at=$&t_fall
meas tran n_low find v(xdut.n) at=$&t_next

echo "RESULT tpd_lh $&tpd_lh"
echo "RESULT tpd_hl $&tpd_hl"
echo "RESULT x_high $&x_high"
echo "RESULT x_low $&x_low"
echo "RESULT n_high $&n_high"
echo "RESULT n_low $&n_low"
.endc

.end
