# Design failures

Each failure met while designing: what failed, its cause, its fix. Newest last.

## Behavioural loop locked at D = 2T (bring-up on stand-ins)
- What: the first loop closed on the behavioural stand-ins (`behav/`) settled with the line's delay at
  800 ps at 2.5 GHz: twice the period.
- Cause: the stand-in stage was too slow (91 ps a stage at mid-range), so the line was longer than T already
  at the forced fast end when the detector was armed. The start-up guard pairs fb(m) with ref(m+1) only if
  D < T when armed; with D > T it paired fb(m) with ref(m+2) and the loop walked to the harmonic.
- Fix: the stand-in's node capacitance halved (1.3 fF), so its fast end lies below T; the loop then locked at
  D = 400.000 ps from 352 ps. The same condition binds the transistor line: the loop bench keeps a band whose
  forced fast end is below T (pohtap/loop.py, choose_band).
