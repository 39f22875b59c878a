* skew deck ports: a ctrl without its short output
.subckt ctrl phi2 swap dp dm s_out f_out s_up s_dn s_zero f_up f_dn f_zero vddd vss
.ends
