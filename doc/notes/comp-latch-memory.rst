Latch memory of the last decision
=================================

After the merge with the 18 nA OTA, the decision bench at typical gave 4 wrong decisions in sample 14 and none in the other 15 samples.
In the positive runs at both step limits the first strobe was right, and the second and third, at the same input of 100 uV, were wrong although the stored preamplifier output put 134 mV on the latch inputs (YP above YN), against 189 mV at the first strobe.
OP started to fall first at every strobe after a decision with ON low, and at 134 mV that head start won.
The cause was the latch's internal nodes P and Q, which were discharged by the previous decision and only recharged through the cross-coupled NMOS, to different levels depending on which side had fallen.
P and Q are now reset to VBAT with the outputs by two more PMOS switches on STR, so each decision starts from the same state.
The same deck then gave the right decision at all four strobes of sample 14.
The zero-current input that the bench finds at its operating point depends on ngspice's compatibility mode (113.8 uV with the start-up file that signoff writes, -234.3 uV without it), so a deck rerun by hand must use that file to reproduce a run.
