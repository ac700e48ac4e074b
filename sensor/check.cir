sensor element check
.control
pre_osdi build/sensor/sensor.osdi
.endc

* static deflection at 20.8 g
vacc_static acc_static 0 20.8
n_static s1 s1 s1 acc_static 0 x_static sensor_model
vs1 s1 0 0

* one gap at 3.3 V, nominal and +20% capacitance
vg1 g1 0 3.3
n_gap g1 0 0 0 0 x_gap sensor_model
n_gap_high g1 0 0 0 0 x_gap_high sensor_high

* one gap at 9 V, below pull-in
vp1 p1 0 9
n_pull p1 0 0 0 0 x_pull sensor_model

* 1 g step for resonance and Q
vacc_step acc_step 0 dc 0 ac 1 pwl(0 0 100u 0 100.01u 1)
n_step 0 0 0 acc_step 0 x_step sensor_model

* position-following mode at x = 0.25, electrodes ramped at 1 V/us
vxin xin 0 0.25
ve1 e1 0 pwl(0 0 1u 1)
ve2 e2 0 pwl(0 0 1u -1)
vpm pm 0 0
vacc_follow acc_follow 0 20
n_follow e1 e2 pm acc_follow xin x_follow sensor_follow

.model sensor_model sensor
.model sensor_high sensor cscale=1.2
.model sensor_follow sensor follow=1

.control
set num_threads=1
op
echo "x_static_20g8 = $&v(x_static)"
echo "x_gap_3v3 = $&v(x_gap)"
echo "x_gap_3v3_cscale_1p2 = $&v(x_gap_high)"
echo "x_gap_9v = $&v(x_pull)"

tran 0.2u 3m 0 0.2u
meas tran x_peak max v(x_step)
meas tran t_peak when v(x_step)=x_peak
meas tran x_final find v(x_step) at=3m
meas tran x_follow find v(x_follow) at=0.5u
meas tran i_e1 find i(ve1) at=0.5u
meas tran i_e2 find i(ve2) at=0.5u
meas tran i_pm find i(vpm) at=0.5u
meas tran i_xin find i(vxin) at=0.5u
meas tran i_acc find i(vacc_follow) at=0.5u

* damped step response: overshoot gives zeta, peak time gives the damped frequency
let overshoot = x_peak/x_final - 1
let zeta = -ln(overshoot)/sqrt(pi^2 + ln(overshoot)^2)
let f0 = 1/(2*(t_peak - 100u)*sqrt(1 - zeta^2))
let q = 1/(2*zeta)
let c1 = -i_e1/1e6*1e12
let c2 = i_e2/1e6*1e12
let ipm_sum = i_pm + i_e1 + i_e2
echo "step_x_final = $&x_final"
echo "step_f0_hz = $&f0"
echo "step_q = $&q"
echo "follow_x = $&x_follow"
echo "follow_c1_pf = $&c1"
echo "follow_c2_pf = $&c2"
echo "follow_pm_current_sum_a = $&ipm_sum"
echo "follow_xin_current_a = $&i_xin"
echo "follow_acc_current_a = $&i_acc"

ac dec 200 100 100k
meas ac f_quadrature when vp(x_step)=-1.5707963
meas ac x_low find vm(x_step) at=100
meas ac x_quadrature find vm(x_step) at=f_quadrature
let q_ac = x_quadrature/x_low
echo "ac_f0_hz = $&f_quadrature"
echo "ac_q = $&q_ac"
.endc
.end
