* ditphase top level

.subckt ditphase vdd vss carrier_p carrier_n ibias band0 band1
+ fine_i0 fine_i1 fine_i2 fine_i3 fine_i4 fine_q0 fine_q1 fine_q2 fine_q3 fine_q4
+ lo_i_p lo_i_n lo_q_p lo_q_n

* bias
xbias ibias vtail vcasc vquad vbuf vdd vss bias

* I and Q dividers, the drawn core
xdividers ti_p ti_n tq_p tq_n vdd vss carrier_p carrier_n vtail vcasc vquad band0 band1
+ fine_i0 fine_i1 fine_i2 fine_i3 fine_i4 fine_q0 fine_q1 fine_q2 fine_q3 fine_q4 dividers

* coils, outside the drawn core
xcoil_i ti_p ti_n vdd coil
xcoil_q tq_p tq_n vdd coil

* LO buffers
xbuf_i ti_p ti_n lo_i_p lo_i_n vbuf vtail vcasc vdd vss cml_buffer
xbuf_q tq_p tq_n lo_q_p lo_q_n vbuf vtail vcasc vdd vss cml_buffer
.ends ditphase
