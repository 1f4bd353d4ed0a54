* SUPPLIES
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rvref vref_src vref 10

* CLOCK AND RESET
* Reset is pulsed at 1 ns so that the logic sees a falling edge, and released
* at 60 ns; the first conversion starts on the clock edge at 72.5 ns.
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 31.15n 62.5n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 60n 0 60.1n {vdd})
rrst rst_src rst_n 50
