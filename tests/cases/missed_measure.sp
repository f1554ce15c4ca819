* a measure that never crosses, with its value set beforehand
V1 A 0 pwl(0 0 1u 1)
R1 A 0 1k
.control
tran 10n 1u
let t_cross = -1
meas tran t_cross when v(a)=2 rise=1
echo "t_cross = $&t_cross"
.endc
.end
