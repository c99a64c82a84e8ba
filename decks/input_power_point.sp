@levels@
alter @pwl_vector@ = [ 0 @from@ @start@ @from@ @end@ @to@ @stop@ @to@ ]
tran @step@ @stop@ 0 @step@
meas tran m_slew trig v(@pin@) val=@slew_first@ @edge@=1 targ v(@pin@) val=@slew_second@ @edge@=1
meas tran m_charge integ i(vpwr) from=@start@ to=@stop@
@output_measures@
let m_static = i(vpwr)[0]
let m_vdd = v(vpwr)[0]
echo "point = @index@"
echo "vdd_applied = $&m_vdd"
echo "slew_applied = $&m_slew"
echo "charge = $&m_charge"
echo "static = $&m_static"
@output_echoes@
destroy all
