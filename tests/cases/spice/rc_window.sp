* rc step measured in a window that the test sets
.option noinit
.temp @temperature@
vin a 0 pwl(0 0 10p 1.8)
r1 a y 1k
c1 y 0 @capacitance@
.control
tran 1p @stop@
echo "point = 0"
if vecmax(v(y)) > 1.44
  meas tran m_tf trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1
  echo "cell_rise = $&m_tf"
else
  echo "window_short = 1"
end
.endc
.end
