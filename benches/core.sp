* Falspur core alone: width of the Y low pulse at the middle code after one rising trigger
.param code=4

vsup VDD 0 {vdd}
ibias VDD IBIAS 20u

* trim code through 1 kohm
etrim2 trim2src 0 VDD 0 {floor(code/4)}
etrim1 trim1src 0 VDD 0 {floor(code/2)-2*floor(code/4)}
etrim0 trim0src 0 VDD 0 {code-2*floor(code/2)}
rtrim2 trim2src TRIM2 1k
rtrim1 trim1src TRIM1 1k
rtrim0 trim0src TRIM0 1k

* complementary CMOS drive as from the s2d, 100 ps edges, rising at 1 ns
va A 0 pwl(0 0 1n 0 1.1n {vdd})
vab AB 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

xdut A AB IBIAS TRIM2 TRIM1 TRIM0 Y YB VP VN IDRV REP VDD 0 core

* first driver buffer and wire as the load, and the driver mirror diode on IDRV
cy Y 0 40f
cyb YB 0 40f
xdrv IDRV IDRV 0 0 sg13_lv_nmos w=5u l=0.5u ng=1

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(Y) v(YB)
tran 2p 3n
let vy = v(Y) - v(YB)
meas tran fall when vy=0 fall=1
meas tran rise when vy=0 rise=1
let width = (rise - fall) * 1e12
echo "y_width_ps = $&width"
.endc
.end
