* test case: gain of 1000 with poles at 159 Hz and 1.59 MHz, so 159 kHz and 84.4 degrees at unity gain
.subckt buffer VDD VSS INP INN OUT RANGE EN
emid mid VSS VDD VSS 0.5
gfirst VSS first INP INN 1m
rfirst first mid 1meg
cfirst first mid 1n
gsecond mid second first mid 1m
rsecond second mid 1k
csecond second mid 100p
eout OUT VSS second VSS 1
rquiescent VDD VSS 2.25meg
.ends buffer
