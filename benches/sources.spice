* bench sources of the whole circuit: supply, clock, reference, reset, pin load

vsupply vdd 0 {vdd}

* 1 MHz clock, 2 ns edges behind 100 ohm, stopped low after its last pulse
vclock clock_drive 0 pulse(0 {vdd} {first_edge} 2n 2n {period/2-2n} {period} {pulses})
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
