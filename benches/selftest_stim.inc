* selftest_stim.inc: the tester's side of the whole-chain gain-test runs (selftest, selftest_edge).
* A -30 dBm CW tone at 2.44 GHz from a 50 ohm source (EMF amplitude 2 sqrt(2 50 ohm 1 uW) = 20 mV)
* on the antenna pin; each LNA output carries its next stage (100 fF). The receiver is on
* (rx_en = vdd) from the operating point on when the deck sets .param rx_on=1; rx_on=0 holds
* rx_en at 0 (the receiver and the detector's bias off while the test runs). The 32 MHz clock comes from a pulse source with 100 ps
* edges through 50 ohm and a kit buffer; rst_n is released at 20 ns, start rises at 50 ns.
* Needs: the chip (spice/botla.spice), the sequencer harness (benches/seq_cosim.inc), .param vdd,
* and .param tone_amp, the source's EMF amplitude (20 mV for -30 dBm available); .param rx_on
* (1: receiver on).

Vdd vdd 0 {vdd}

Vrf src 0 dc 0 sin(0 {tone_amp} 2.44e9)
Rs src ant 50

Vrx rx_src 0 {vdd*rx_on}
Rrx rx_src rx_en 50
Xchip ant outp outn rx_en det_en zero sel_ref sel_inj hold cmp_clk cmp vdd 0 botla

Cnp outp 0 100f
Cnn outn 0 100f

Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)
Rclk clk_src clk_in 50
Xclkbuf clk clk_in vdd 0 sg13g2_buf_2
Vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
Rrst rst_src rst_n 50
Vstart start_src 0 pwl(0 0 50n 0 50.1n {vdd})
Rstart start_src start 50
