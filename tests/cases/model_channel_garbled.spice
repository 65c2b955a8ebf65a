* channel: the lumped die-to-die channel of the Smirel benches (a bench part).
*
* Between the launch nodes (after the transmitter's 50 ohm source resistors,
* which belong to the bench) and the receiver pins; one RC ladder a side, to
* ground. Ideal R and C, the same at every corner: the channel is the link's,
* not the kit's, and must not move with the process (design review R10).
*
* Loss, defined from the transmitter's source voltage (before its 50 ohm) to
* the receiver pins with the receiver connected (design review R3):
*   8.0 dB at 1 GHz (limits 7.8-8.2 dB), DC 0 dB (no shunt path; the receiver is
*   unterminated, its inputs are gates). Shown by tests/test_channel.py, first
*   with a 110 fF a side stand-in for the receiver, then with the whole receiver.
*   ~3.6 dB at 500 MHz, ~14 dB at 2 GHz.
* Basis, in lumped form:
*   launch pad and ESD                0.5 pF
*   route, four sections              60 ohm and 0.305 pF each (a 4-section ladder
*                                     of a ~240 ohm, ~1.2 pF on-package route)
*   receive pad and ESD               0.4 pF
*   receiver input (outside)          ~105 fF a side: estimated 110 fF (input pair
*                                     Cgs ~55 fF, its Cgd with Miller ~45 fF, wire
*                                     10 fF); the whole receiver at tt loads the
*                                     channel as ~104 fF at every slope code
* The loss at 1 GHz moves ~0.045 dB for 10 fF of receiver input capacitance:
* 7.8-8.2 dB holds for ~65 to ~150 fF a side.

.subckt channel txp txn rxp rxn
* side p
Cchp0 txp 0 0.5p
Rchp1 txp chp1 60
Cchp1 chp1 0 0.305p
Rchp2 chp1 chp2 60 tc1=1e-3 tc2=0
Cchp2 chp2 0 0.305p
Rchp3 chp2 chp3 60
Cchp3 chp3 0 0.305p
Rchp4 chp3 rxp 60
Cchp4 rxp 0 0.705p   $ last route section 0.305 pF + receive pad 0.4 pF
* side n
Cchn0 txn 0 0.5p
Rchn1 txn chn1 60
Cchn1 chn1 0 0.305p
Rchn2 chn1 chn2 60
Cchn2 chn2 0 0.305p
Rchn3 chn2 chn3 60
Cchn3 chn3 0 0.305p
Rchn4 chn3 rxn 60
Cchn4 rxn 0 0.705p   $ last route section 0.305 pF + receive pad 0.4 pF
.ends channel
