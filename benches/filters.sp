* ditphase bias filter bench

.param fin_ghz=4.88 fine_i=16 fine_q=16 ripple_mv=0 search=0 band=1 carrier_on=0
.include ../spice/coil.spice
.include ../spice/ditphase.spice
.include fixture.spice

.control
set num_threads=1

* modulate the 100 uA reference, with every tail, cascode and quad gate loading its line
alter iref_bias acmag=1
ac dec 40 10k 200meg

* each filtered line against its unfiltered node in the bias block
let line_vtail = v(xdut.vtail)/v(xdut.xbias.tref)
let line_vcasc = v(xdut.vcasc)/v(xdut.xbias.cref)
let line_vquad = v(xdut.vquad)/v(xdut.xbias.qref)
let line_vbuf = v(xdut.vbuf)/v(xdut.xbias.bref)
let db_vtail = db(line_vtail)
let db_vcasc = db(line_vcasc)
let db_vquad = db(line_vquad)
let db_vbuf = db(line_vbuf)

* corner and 40 MHz loss of each line
meas ac corner_vtail_hz when db_vtail=-3 fall=1
meas ac corner_vcasc_hz when db_vcasc=-3 fall=1
meas ac corner_vquad_hz when db_vquad=-3 fall=1
meas ac corner_vbuf_hz when db_vbuf=-3 fall=1
meas ac loss_vtail_db find db_vtail at=40meg
meas ac loss_vcasc_db find db_vcasc at=40meg
meas ac loss_vquad_db find db_vquad at=40meg
meas ac loss_vbuf_db find db_vbuf at=40meg

* print the worst line of each figure
let corners = vector(4)
let corners[0] = corner_vtail_hz
let corners[1] = corner_vcasc_hz
let corners[2] = corner_vquad_hz
let corners[3] = corner_vbuf_hz
let losses = vector(4)
let losses[0] = loss_vtail_db
let losses[1] = loss_vcasc_db
let losses[2] = loss_vquad_db
let losses[3] = loss_vbuf_db
let corner_vtail_mhz = corner_vtail_hz/1e6
let corner_vcasc_mhz = corner_vcasc_hz/1e6
let corner_vquad_mhz = corner_vquad_hz/1e6
let corner_vbuf_mhz = corner_vbuf_hz/1e6
let corner_mhz = vecmax(corners)/1e6
let loss_db = vecmax(losses)
echo "corner_vtail_mhz = $&corner_vtail_mhz"
echo "corner_vcasc_mhz = $&corner_vcasc_mhz"
echo "corner_vquad_mhz = $&corner_vquad_mhz"
echo "corner_vbuf_mhz = $&corner_vbuf_mhz"
echo "corner_mhz = $&corner_mhz"
echo "loss_db = $&loss_db"
.endc
.end
