* test case: one resistor (the test puts its element line in place of XDUT) driven by a 1 A AC current
* source: its output noise against 4kTR.  R is read from the same AC run.
.lib cornerRES.lib res_typ
idrv 0 a dc 0 ac 1
XDUT
.control
ac lin 1 100e6 100e6
let rr = real(v(a))
echo rval $&rr
noise v(a) idrv lin 1 100e6 100e6
echo nval $&onoise_spectrum
.endc
.end
