Ridge tables: fan-out-of-4 inverter delay (driven by make_tables.py)
* A chain of inverters sized n @WN@ um / p @WP@ um, L @L@ um; the third stage drives four copies.
* The average of rising and falling 50% delays of that stage is the FO4 delay at the supply.
@LIBS@
.temp @TEMP@
.param vs=@VS@
Vs vs 0 {vs}
Vin in_s 0 pulse(0 {vs} 1n 50p 50p 4n 8n)
Rin in_s a 1k
.subckt inv a y vs
XMN y a 0 0 @DEVN@ w=@WN@u l=@L@u ng=1 m=1
XMP y a vs vs @DEVP@ w=@WP@u l=@L@u ng=1 m=1
.ends inv
x1 a b vs inv
x2 b c vs inv m=4
x3 c d vs inv m=16
x4 d e vs inv m=64
.control
set num_threads=1
tran 2p 10n 0 5p
meas tran tf trig v(c) val=@VH@ rise=1 targ v(d) val=@VH@ fall=1
meas tran tr trig v(c) val=@VH@ fall=1 targ v(d) val=@VH@ rise=1
let fo4 = (tf+tr)/2
echo "fo4_s $&fo4"
.endc
.end
