* bench sources of the whole circuit: supply, reference, reset, pin load
* Each deck drives clock_drive itself, and the clock reaches clk through 100 ohm.

vsupply vdd 0 {vdd}
rclock clock_drive clk 100

* packet reference behind its source impedance and pin capacitance
vreference reference_drive 0 {vref}
rreference reference_drive vref 1k
creference vref 0 2p

* reset released 100 ns before the first rising edge
vreset reset_drive 0 pwl(0 0 {first_edge-100n} 0 {first_edge-98n} {vdd})
rreset reset_drive rst_n 100

* vint pin load
cpin vint 0 0.2p
