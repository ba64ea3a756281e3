.subckt core inp_i inn_i inp_q inn_q outp outn nbias vdd vss

xpolyphase inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q vss polyphase
xsummer outp_i outn_i outp_q outn_q outp outn nbias vdd vss summer

* WIRE LOADS
* Estimates, removed once the core is extracted. Equal on all four nets to
* keep the rotation symmetric.
cwire_ip outp_i vss 10f
cwire_in outn_i vss 10f
cwire_qp outp_q vss 10f
cwire_qn outn_q vss 10f

.ends core
