Level shifters and phase generator through a request sequence
.param t1=10u

* requests through 1 kohm and kit buffers on vddd, 5 ns edges
Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Vhold hold_source 0 pwl(0 {vddd} 10u {vddd} 10.005u 0 20u 0 20.005u {vddd} 30u {vddd} 30.005u 0 40u 0 40.005u {vddd} 50u {vddd} 50.005u 0 70u 0 70.005u {vddd})
Vsample sample_source 0 pwl(0 0 10u 0 10.005u {vddd} 20u {vddd} 20.005u 0 50u 0 50.005u {vddd} 60u {vddd} 60.005u 0 80u 0 80.005u {vddd} 90u {vddd} 90.005u 0)
Vforcep forcep_source 0 pwl(0 0 30u 0 30.005u {vddd} 40u {vddd} 40.005u 0)
Vforcen forcen_source 0 pwl(0 0 60u 0 60.005u {vddd} 70u {vddd} 70.005u 0)
Rhold hold_source hold_in 1k
Rsample sample_source sample_in 1k
Rforcep forcep_source forcep_in 1k
Rforcen forcen_source forcen_in 1k
xbh hold_d hold_in vddd 0 sg13g2_buf_1
xbs sample_d sample_in vddd 0 sg13g2_buf_1
xbp forcep_d forcep_in vddd 0 sg13g2_buf_1
xbn forcen_d forcen_in vddd 0 sg13g2_buf_1
Cwh hold_d 0 30f
Cws sample_d 0 30f
Cwp forcep_d 0 30f
Cwn forcen_d 0 30f

xlsh vdd 0 vddd hold_d hold holdb 0 levelshift
xlss vdd 0 vddd sample_d sample sampleb 0 levelshift
xlsp vdd 0 vddd forcep_d forcep forcepb 0 levelshift
xlsn vdd 0 vddd forcen_d forcen forcenb 0 levelshift
xpg vdd 0 hold holdb sample sampleb forcep forcepb forcen forcenb r rb a ab b bb eo eob fp fpb fn fnb m mb mc mcb phasegen

* switch gate loads
Cr r 0 20f
Crb rb 0 20f
Ca a 0 20f
Cab ab 0 20f
Cb b 0 40f
Cbb bb 0 40f
Ceo eo 0 40f
Ceob eob 0 40f
Cfp fp 0 20f
Cfpb fpb 0 20f
Cfn fn 0 20f
Cfnb fnb 0 20f
Cm m 0 20f
Cmb mb 0 20f
Cmc mc 0 20f
Cmcb mcb 0 20f

* one shifter powering up without vddd, fast and slow supply ramp
Vramp1 vdd_fast 0 pwl(0 0 10u {vdd})
Vramp2 vdd_slow 0 pwl(0 0 90u {vdd})
xoff1 vdd_fast 0 0 0 off_fast off_fastb 0 levelshift
xoff2 vdd_slow 0 0 0 off_slow off_slowb 0 levelshift

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 2n 100u 0 20n
let th = mean(v(vdd))/2

* expected state at the middle of each request, closed switches listed
let errors = 0
compose times values 5u 15u 25u 35u 40.5u 45u 55u 65u 70.5u 85u
compose want_r values 1 0 1 1 1 1 0 1 1 1
compose want_a values 1 0 1 1 1 1 0 1 1 1
compose want_eo values 1 0 1 0 0 1 0 0 0 1
compose want_b values 0 1 0 0 0 0 1 0 0 0
compose want_fp values 0 0 0 1 1 0 0 0 0 0
compose want_fn values 0 0 0 0 0 0 0 1 1 0
compose want_m values 0 0 0 1 0 0 0 1 0 0
compose want_mc values 0 0 0 0 1 0 0 0 1 0
* MB low closes the strong S_M
compose want_mb values 1 1 1 0 1 1 1 0 1 1
let k = 0
while k < 10
  let tk = times[k]
  meas tran sr find v(r) at=$&tk
  meas tran sa find v(a) at=$&tk
  meas tran seo find v(eo) at=$&tk
  meas tran sb find v(b) at=$&tk
  meas tran sfp find v(fp) at=$&tk
  meas tran sfn find v(fn) at=$&tk
  meas tran sm find v(m) at=$&tk
  meas tran smc find v(mc) at=$&tk
  meas tran smb find v(mb) at=$&tk
  let errors = errors + ((sr gt th) ne want_r[k]) + ((sa gt th) ne want_a[k]) + ((seo gt th) ne want_eo[k]) + ((sb gt th) ne want_b[k])
  let errors = errors + ((sfp gt th) ne want_fp[k]) + ((sfn gt th) ne want_fn[k]) + ((sm gt th) ne want_m[k]) + ((smc gt th) ne want_mc[k]) + ((smb gt th) ne want_mb[k])
  let k = k + 1
end

* exclusive groups closed together
let ov = ((v(eo) gt th) and (v(b) gt th)) + ((v(eo) gt th) and (v(fp) gt th)) + ((v(eo) gt th) and (v(fn) gt th))
let ov = ov + ((v(b) gt th) and (v(fp) gt th)) + ((v(b) gt th) and (v(fn) gt th)) + ((v(fp) gt th) and (v(fn) gt th))
let ov = ov + ((v(m) gt th) and (v(mc) gt th)) + ((v(a) gt th) and (v(b) gt th)) + ((v(mb) lt th) and (v(mc) gt th))
meas tran overlap max ov from=1u to=100u

* dead times around the sample and force edges
meas tran r_open when v(r)=th fall=1
meas tran a_open when v(a)=th fall=1
meas tran eo_open when v(eo)=th fall=1
meas tran b_close when v(b)=th rise=1
meas tran b_open when v(b)=th fall=1
meas tran eo_close when v(eo)=th rise=1
meas tran r_close when v(r)=th rise=1
meas tran eo_open2 when v(eo)=th fall=2
meas tran fp_close when v(fp)=th rise=1
meas tran m_open when v(m)=th fall=1
meas tran mc_close when v(mc)=th rise=1
meas tran mb_open when v(mb)=th rise=1
meas tran m_close when v(m)=th rise=1
meas tran mb_close when v(mb)=th fall=1
meas tran mc_open when v(mc)=th fall=1
meas tran fp_open when v(fp)=th fall=1
meas tran eo_close2 when v(eo)=th rise=2
let gaps = vector(9)
let gaps[0] = a_open - r_open
let gaps[1] = eo_open - a_open
let gaps[2] = b_close - eo_open
let gaps[3] = eo_close - b_open
let gaps[4] = r_close - eo_close
let gaps[5] = fp_close - eo_open2
let gaps[6] = mc_close - m_open
let gaps[7] = eo_close2 - fp_open
let gaps[8] = mc_close - mb_open
let dead_min = 1e9*minimum(gaps)
let dead_max = 1e9*maximum(gaps)
let s4a_delay = 1e9*gaps[0]
let precharge = 1e6*(mc_open - mc_close)
let strong_delay = 1e9*(mb_close - m_close)

meas tran off_fast_max max v(off_fast) from=10u to=100u
meas tran off_slow_max max v(off_slow) from=90u to=100u
let ls_off = (off_fast_max gt th) + (off_slow_max gt th)

echo "state_errors = $&errors"
echo "overlap_count = $&overlap"
echo "dead_time_min_ns = $&dead_min"
echo "dead_time_max_ns = $&dead_max"
echo "s4a_delay_ns = $&s4a_delay"
echo "precharge_us = $&precharge"
echo "strong_sm_delay_ns = $&strong_delay"
echo "ls_off_high = $&ls_off"
.endc
.end
