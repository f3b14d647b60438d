Second review of the plan
=========================

Cases from a second reading of the plan and the specification that held for the plan as it
stood, each checked with the shortest simulation that shows it. The project's review table
of the first review (DR-1 to DR-9) is docs/review.md.

Case 1: the clock spur bench read a perfectly matched filter
------------------------------------------------------------

The clock reaches the filter only through the tail currents and VCM, both common mode, and
the plan's spur bench simulated identical halves at one frequency (2 MHz). The tt spur run
confirmed it: 205 dBc below 20 mV, a differential tone of about 1e-12 V, numerical noise,
which no change to the tail filter could move. The two Cs halves also transfer charge twice
a period, so the ripple's largest tone can be at 4 MHz, which the bench did not read, and
gm2 drives the output node directly, with less roll-off than the plan's 52 dB.

Fixed: meas/spur.tcl reads the largest differential tone at 2, 4, 6 and 8 MHz; the project's
row clock_spur_mismatch (signoff/tunella.toml) runs the spur bench over 5 fixed-seed
mismatch samples at the typical corner (pairs, loads, tails, mirrors and the Cs halves all
draw) and holds the worst to the specification's 55 dB; the corner bench prints the tail
current's ripple at the clock and at twice the clock (tail_ripple_pct, tail_ripple_2f_pct)
at every corner and mismatch sample.
