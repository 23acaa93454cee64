Known loop for the double-injection read-out
* Driving side: -100 v(x) behind 1 kOhm. Loop input: 10 kOhm with 1 nF to ground.
* T = 100 Zx / (Zx + Zy), about 91 at low frequency, where a voltage injection alone reads 100.1.
e1 ye 0 x 0 -100
ry ye y 1k
vinject x y dc 0 ac 1
iinject 0 x dc 0 ac 0
rx x 0 10k
cx x 0 1n

.control
set num_threads=1
ac dec 10 1k 100meg
let vx = v(x)
let vy = v(y)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 10 1k 100meg
let iy = -i(vinject)
wrdata loop.txt ac1.vx ac1.vy iy
.endc
.end
