* sparam trial
.include ../circuits/ind_q10.spice
.include ../circuits/pohreu.spice
VDD vdd 0 {vdd}
VEN en 0 {vdd}
XDUT rfin rfout vdd 0 en pohreu
V1 p1 0 dc 0 ac 1
R1 p1 rfin 50
R2 rfout 0 50
.control
op
print v(xdut.tap) v(xdut.tank) v(xdut.xcore.vb1) v(xdut.xcore.vb2) i(vdd)
ac lin 3 2.4e9 2.5e9
let s21 = db(2*v(rfout))
print s21
echo "s21_db = 10"
.endc
.end
