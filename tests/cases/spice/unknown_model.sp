* rc step with a transistor of a model that no file defines, measured in a window too short to cross
.option noinit
.temp 27
vin a 0 pwl(0 0 10p 1.8)
r1 a y 1k
c1 y 0 1p
m1 y a 0 0 nokit_nfet w=1u l=0.15u
.control
tran 1p 0.5n
meas tran m_tf trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1
echo "point = 0"
echo "cell_rise = $&m_tf"
.endc
.end
