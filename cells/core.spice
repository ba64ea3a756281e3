.subckt core inp_i inn_i inp_q inn_q outp outn nbias vdd vss

xpolyphase inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q vss polyphase
xsummer outp_i outn_i outp_q outn_q outp outn nbias vdd vss summer

.ends core
