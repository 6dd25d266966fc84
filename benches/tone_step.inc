* tone_step.inc: the integration of every transient that carries the 2.44 GHz tone (selftest,
* selftest_edge, selftest_notone, selftest_rxoff, det_read, rx_p1db, tran_accuracy). Sourced
* inside .control.
* Trapezoidal integration with the step held to 15 ps (27 points a cycle): gear damps the resonant
* input network (at 20 ps it read the chain's gain 3.2 dB under AC at tt). The row tran_accuracy
* runs these very lines at every corner against AC: with the drawn LNA and bias, 0.038 / 0.067 /
* 0.003 / 0.013 dB at tt / ss_hot / ss_cold / ff_cold (10 ps: 0.019 dB at tt; 20 ps: 0.19 dB at
* ss_cold, too near the row's 0.2 dB).
* reltol 1e-3 (ngspice's default; the configuration's 1e-4 took twice the Newton iterations for the
* same time points), vntol 10 uV and abstol 0.1 nA (ngspice's 1 uV and 1 pA): 10% fewer Newton
* iterations, and 11% less time on a 150 ns slice of the whole chain at tt; the readings are
* tens of mV and reltol's 0.5 mV on a 0.5 V node stays the coarser tolerance.
* KLU: with the drawn detector and comparator extracted, the sparse solver's time a point rose
* about 2.5x (a 150 ns slice of the tt selftest: 81.6 s, with KLU 47.8 s).
option method=trap klu
option reltol=1e-3 vntol=1e-5 abstol=1e-10
set tone_step = 15p
