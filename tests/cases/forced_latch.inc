* ---------------------------------------------------------------------------
* forced_latch.inc  deliberate test fault: one latch held wrong at one code
* ---------------------------------------------------------------------------
* Added to a sweep of the static bench by tests/test_benches.py, never to a product deck.
* At code 288 alone it pulls the master latch of U9's pair-A driver to the opposite state
* through 10 ohm (mpb to DVDD, mnb to VSS), so GAP_U9 falls and GAN_U9 rises although the
* code turns U9 on. At every other code both sources carry no current.

BFORCE_MPB xdut.xdrva_U9.mpb 0 I = (abs(v(CODE) - 288) < 0.5 ? 0.1 : 0)*(v(xdut.xdrva_U9.mpb) - v(DVDD))
BFORCE_MNB xdut.xdrva_U9.mnb 0 I = (abs(v(CODE) - 288) < 0.5 ? 0.1 : 0)*v(xdut.xdrva_U9.mnb)
