Design review cases held for the plan
=====================================

Cases read from the plan and the specification after the first review (doc/review.md lists the
first review's findings DR1 to DR13 and the runs that answer them). Each case below held for the
plan as written; what the design now does about it, and the run that shows it, follow each.

Detector offset against the supply
----------------------------------

The plan put the detector's mismatch offset current at 10 to 40 times its reading, with the
reading at 15 mV or more. Flowing in the load, that offset asks for hundreds of millivolts of
either sign at vdet, more than a 1.08 V supply leaves once the mirrors and the comparator's input
range are counted; a clipped vdet makes the two readings nearly equal and leaves the flag to the
comparator's error. Taking the zero level off afterwards does not help, since the offset current
still flows in the load.

In the design: botla_det stores the difference current in a current memory during the zero phase
(a degenerated NMOS, diode-connected at the summing node while zero = 1, its gate then held on a
cap_cmim), so the offset current is sunk ahead of the load and only the tone's change reaches it.
The bench selftest prints the zero level and both readings over five mismatch samples at the
typical corner.

No tone at the antenna pin
--------------------------

With an open antenna bond or an open tester contact, both readings are the detector's zero level,
and the comparator sees only its own offset, the hold step and the droop of the held value. Those
are largely fixed for a part, so the 16 votes agree, and a sum that favours vdet gives pass = 1 for
a part that receives nothing. Every self-test row applies the -30 dBm tone, so none of them shows
it.

In the design: the project's own row no_tone (bench selftest_notone, typical corner) runs the
whole gain test with the 50 ohm source at 0 V and requires the flag to stay 0. The deliberate
margin (the reference reading must exceed the zero level by more than the comparator's error,
for example 5 mV) is not built yet: it needs a second held value or a longer sequence, and stands
on the pending list (no_tone_margin).
