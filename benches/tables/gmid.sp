Ridge tables: gm/ID of one device against VGS (driven by make_tables.py)
* The generator substitutes the corner's .lib lines, temperature, device, L and VDS, runs ngspice
* in batch and reads the printed columns. One device, W = 1 um, source and bulk at ground
* (PMOS: the same with every voltage negated). gm by numeric derivative of ID over VGS.
@LIBS@
.temp @TEMP@
.param lch=@L@ vds=@VDS@ pol=@SGN@
Vd d 0 {pol*vds}
Vg g 0 0
XM d g 0 0 @DEV@ w=1u l={lch} ng=1 m=1
.control
set num_threads=1
dc Vg 0 @VGEND@ @VGSTEP@
let vgs = abs(v(g))
let id = abs(i(Vd))
let gm = abs(deriv(id)/deriv(vgs))
let gmid = gm/(id + 1e-18)
wrdata @OUT@ vgs id gm gmid
.endc
.end
