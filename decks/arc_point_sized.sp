let m_ramp = @ramp@
alter cload c = @load@
@side_levels@
set short = 0
alter @vin[pulse] = [ 0 @vdd@ @start@ $&m_ramp $&m_ramp @hold@ @period@ ]
tran @first_step@ @first_stop@ 0 @first_step@
if @first_settled@
  @measures_rising@
  if @start@ + m_ramp + abs(m_d1) + @tail_transitions@*m_t1 > @first_stop@
    set short = 1
  else
    meas tran m_slew trig v(@input@) val=@slew_low@ rise=1 targ v(@input@) val=@slew_high@ rise=1
    meas tran m_charge integ i(vpwr) from=@start@ to=@first_stop@
    let m_static = i(vpwr)[0]
    let m_vdd = v(vpwr)[0]
    set first_delay = "$&m_d1"
    set first_transition = "$&m_t1"
    set first_charge = "$&m_charge"
    set first_static = "$&m_static"
    set first_stop = "@first_stop@"
    set applied_slew = "$&m_slew"
    set applied_vdd = "$&m_vdd"
  end
else
  set short = 1
end
alter @vin[pulse] = [ @vdd@ 0 @start@ $&m_ramp $&m_ramp @hold@ @period@ ]
tran @second_step@ @second_stop@ 0 @second_step@
if @second_settled@
  @measures_falling@
  if @start@ + m_ramp + abs(m_d2) + @tail_transitions@*m_t2 > @second_stop@
    set short = 1
  else
    meas tran m_charge integ i(vpwr) from=@start@ to=@second_stop@
    let m_static = i(vpwr)[0]
    set second_delay = "$&m_d2"
    set second_transition = "$&m_t2"
    set second_charge = "$&m_charge"
    set second_static = "$&m_static"
    set second_stop = "@second_stop@"
  end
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
