@levels@
alter @pwl_vector@ = [ 0 @from@ @start@ @from@ @end@ @to@ @stop@ @to@ ]
tran @step@ @stop@ 0 @step@
meas tran m_charge integ i(@source@) from=0 to=@stop@
meas tran m_slew trig v(@pin@) val=@slew_first@ @edge@=1 targ v(@pin@) val=@slew_second@ @edge@=1
let m_vdd = v(vpwr)[0]
let m_capacitance = abs(m_charge)/@vdd@
echo "point = @index@"
echo "vdd_applied = $&m_vdd"
echo "slew_applied = $&m_slew"
echo "capacitance = $&m_capacitance"
destroy all
