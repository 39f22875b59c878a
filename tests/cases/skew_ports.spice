* skew deck ports: ctrl and tgplate with their ports only
.subckt ctrl phi2 swap dp dm s_out f_out s_up s_dn s_zero f_up f_dn f_zero short vddd vss
.ends
.subckt tgplate a b en vddd vss
.ends
