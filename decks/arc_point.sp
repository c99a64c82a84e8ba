let m_ramp = @ramp@
alter cload c = @load@
@side_levels@
set short = 0
alter @vin[pulse] = [ 0 @vdd@ @start@ $&m_ramp $&m_ramp @hold@ @period@ ]
let m_tmax = @window@/@coarse_points@
tran $&m_tmax @window@ 0 $&m_tmax
if @first_settled@
  @measures_rising@
  let m_stop = @start@ + m_ramp + abs(m_d1) + @tail_transitions@*m_t1
  let m_tmax = m_t1/@steps@
  if m_tmax < m_stop/@window_steps@
    let m_tmax = m_stop/@window_steps@
  end
  set first_stop = "$&m_stop"
  tran $&m_tmax $&m_stop 0 $&m_tmax
  @measures_rising@
  meas tran m_slew trig v(@input@) val=@slew_low@ rise=1 targ v(@input@) val=@slew_high@ rise=1
  meas tran m_charge integ i(vpwr) from=@start@ to=$first_stop
  let m_static = i(vpwr)[0]
  let m_vdd = v(vpwr)[0]
  set first_delay = "$&m_d1"
  set first_transition = "$&m_t1"
  set first_charge = "$&m_charge"
  set first_static = "$&m_static"
  set applied_slew = "$&m_slew"
  set applied_vdd = "$&m_vdd"
else
  set short = 1
end
alter @vin[pulse] = [ @vdd@ 0 @start@ $&m_ramp $&m_ramp @hold@ @period@ ]
let m_tmax = @window@/@coarse_points@
tran $&m_tmax @window@ 0 $&m_tmax
if @second_settled@
  @measures_falling@
  let m_stop = @start@ + m_ramp + abs(m_d2) + @tail_transitions@*m_t2
  let m_tmax = m_t2/@steps@
  if m_tmax < m_stop/@window_steps@
    let m_tmax = m_stop/@window_steps@
  end
  set second_stop = "$&m_stop"
  tran $&m_tmax $&m_stop 0 $&m_tmax
  @measures_falling@
  meas tran m_charge integ i(vpwr) from=@start@ to=$second_stop
  let m_static = i(vpwr)[0]
  set second_delay = "$&m_d2"
  set second_transition = "$&m_t2"
  set second_charge = "$&m_charge"
  set second_static = "$&m_static"
else
  set short = 1
end
echo "point = @index@"
if $short
  echo "window_short = 1"
else
  echo "vdd_applied = $applied_vdd"
  echo "slew_applied = $applied_slew"
  echo "@first_delay@ = $first_delay"
  echo "@first_transition@ = $first_transition"
  echo "@second_delay@ = $second_delay"
  echo "@second_transition@ = $second_transition"
  echo "first_charge = $first_charge"
  echo "first_static = $first_static"
  echo "first_stop = $first_stop"
  echo "second_charge = $second_charge"
  echo "second_static = $second_static"
  echo "second_stop = $second_stop"
end
* ngspice slows down as the plots of finished analyses pile up, so each point drops them
destroy all
