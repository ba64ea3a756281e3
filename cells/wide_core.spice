.subckt wide_core inp_i inn_i inp_q inn_q outp outn nbias vdd vss

xpolyphase inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q vss wide_polyphase
xsummer outp_i outn_i outp_q outn_q outp outn nbias vdd vss wide_summer

* WIRE LOADS
* Routes from the last stage to the summer gates, equal in the four phases until drawn
cwire_ip outp_i vss 8f
cwire_in outn_i vss 8f
cwire_qp outp_q vss 8f
cwire_qn outn_q vss 8f

.ends wide_core
