* ditphase top level

.subckt ditphase vdd vss carrier_p carrier_n ibias vmix pd band0 band1
+ fine_i0 fine_i1 fine_i2 fine_i3 fine_i4 fine_q0 fine_q1 fine_q2 fine_q3 fine_q4
+ lo_i_p lo_i_n lo_q_p lo_q_n kiq=0

* bias
xbias ibias vmix pd vtail vcasc vquad vbuf vgate vdd vss bias

* I and Q dividers, the drawn core
xdividers ti_p ti_n tq_p tq_n vdd vss carrier_p carrier_n vtail vcasc vquad band0 band1
+ fine_i0 fine_i1 fine_i2 fine_i3 fine_i4 fine_q0 fine_q1 fine_q2 fine_q3 fine_q4 dividers

* coils with their leads, outside the drawn core
xcoils ti_p ti_n tq_p tq_n vdd vss coil_pair kiq={kiq}

* LO buffers, AC-coupled onto the mixer gates
xbuf_i ti_p ti_n lo_i_p lo_i_n vbuf vtail vgate vdd vss cml_buffer
xbuf_q tq_p tq_n lo_q_p lo_q_n vbuf vtail vgate vdd vss cml_buffer

* wire estimates: LO routing to the mixers
cwire_lo_i_p lo_i_p vss 20f
cwire_lo_i_n lo_i_n vss 20f
cwire_lo_q_p lo_q_p vss 20f
cwire_lo_q_n lo_q_n vss 20f
.ends ditphase
