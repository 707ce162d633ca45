VCO: hold divider leakage at fast and hot
=========================================

With one 8 um switch at each end of the hold divider, 22 nA leaked into vctrl at the ff
corner and 105 C with hold low. The pump must supply that current every period, which
is worth about 28 ps of static phase offset.

Fix: each end is switched by a stacked pair of devices, which cuts the leakage to about
2.4 nA.
