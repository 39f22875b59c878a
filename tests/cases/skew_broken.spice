* skew deck that ngspice can't read
.include /nonexistent/nokit/models.spice
Xbroken a b nomodel
.control
set num_threads=1
tran 1n 10n
wrdata skew.txt v(a)
.endc
.end
