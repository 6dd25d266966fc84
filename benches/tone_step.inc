* tone_step.inc: the integration of every transient that carries the 2.44 GHz tone (selftest,
* selftest_edge, selftest_notone, det_read, rx_p1db, tran_accuracy). Sourced inside .control.
* Trapezoidal integration with the step held to 10 ps (41 points a cycle): gear damps the resonant
* input network (at 20 ps it read the chain's gain 3.2 dB under AC at tt), trap at 10 ps read it
* 0.16 dB under. The row tran_accuracy shows the agreement at every corner with these very lines.
* reltol 1e-3 (ngspice's default): at the configuration's 1e-4 the whole chain took twice the
* Newton iterations for the same time points.
option method=trap
option reltol=1e-3
set tone_step = 10p
