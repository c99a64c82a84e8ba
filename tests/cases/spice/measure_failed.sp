* rc step whose output never reaches its target
.option noinit
.temp 27
vin a 0 pwl(0 0 10p 1.8)
r1 a y 1k
c1 y 0 1p
.control
tran 1p 100p
meas tran m_tf trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1
echo "point = 0"
echo "cell_rise = $&m_tf"
.endc
.end
