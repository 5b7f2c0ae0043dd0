* rc divider, known-answer raw files for the hamvari reader
* ----------------------------------------------------------------------
* rc_divider.sp  raw files for the reader tests
* ----------------------------------------------------------------------

v1 in 0 dc 1 ac 1
r1 in out 1k
r2 out 0 3k
c1 out 0 1p

.control
op
ac dec 1 1e6 1e9

* ascii file holding both plots
set filetype=ascii
setplot op1
write rc_divider_ascii.raw
set appendwrite
setplot ac1
write rc_divider_ascii.raw
unset appendwrite

* binary file holding the ac plot
set filetype=binary
write rc_divider_binary.raw
.endc

.end
