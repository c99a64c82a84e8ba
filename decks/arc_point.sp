let m_ramp = @ramp@
let m_pw = @window@/2
let m_stop = @window@ + 2*m_ramp
let m_tmax = @window@/200
alter cload c = @load@
@side_levels@
alter @vin[pulse] = [ 0 @vdd@ @start@ $&m_ramp $&m_ramp $&m_pw 1 ]
tran $&m_tmax $&m_stop 0 $&m_tmax
@measures@
let m_pw = m_ramp + abs(m_d1) + 4*m_t1
let m_stop = @start@ + 2*m_ramp + m_pw + abs(m_d2) + 4*m_t2
let m_tmax = m_t1/@steps@
if m_t2/@steps@ < m_tmax
  let m_tmax = m_t2/@steps@
end
alter @vin[pulse] = [ 0 @vdd@ @start@ $&m_ramp $&m_ramp $&m_pw 1 ]
tran $&m_tmax $&m_stop 0 $&m_tmax
@measures@
meas tran m_slew trig v(@input@) val=@slew_low@ rise=1 targ v(@input@) val=@slew_high@ rise=1
let m_vdd = v(vpwr)[0]
echo "point = @index@"
echo "vdd_applied = $&m_vdd"
echo "slew_applied = $&m_slew"
echo "@first_delay@ = $&m_d1"
echo "@first_transition@ = $&m_t1"
echo "@second_delay@ = $&m_d2"
echo "@second_transition@ = $&m_t2"
