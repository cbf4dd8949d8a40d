* ==============================================================================
* mixer.spice   LTI equivalent of the 4-phase passive mixer
* ==============================================================================

* zeta = 2/pi^2, Ra = 50 ohm, Rsw = 10 ohm:
* Rsh = 4 zeta (Ra + Rsw) / (1 - 4 zeta) = 256.7 ohm and each baseband pin sees
* ((Ra + Rsw) || Rsh) / zeta = 240 ohm with the 10 pF baseband capacitor.
* The resistors are noiseless, so .noise leaves the source out.

.subckt mixer_lti sp sn inp inn
rsource_p sp  inp 240 noisy=0
rsource_n sn  inn 240 noisy=0
cbase_p   inp 0   10p
cbase_n   inn 0   10p
.ends mixer_lti
