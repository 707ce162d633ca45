VCO: leakage into vctrl through the hold diode's feed
=====================================================

After the hold divider was tied to the threshold diode, 6 nA leaked into vctrl with hold
low at ff and 105 C (block bench at fast_hot, vctrl at 0.4 and 0.8 V). The diode's feed
was switched by one PMOS, and its leakage reached vctrl through the lower resistor.
Widening and lengthening the divider switches to 3 um by 0.3 um (PMOS) and 4 um by
0.3 um (NMOS) made it worse, 16 to 19 nA, because the wider NMOS stack leaked more than
the longer channel saved.

Fix: the feed is switched by a stacked pair, and the divider keeps stacked switches of
1.5 um (PMOS) and 1 um (NMOS) at minimum length. The leakage is then 4.5 nA at 0.4 V and
3.9 nA at 0.8 V at fast_hot, almost all of it through the PMOS stack. This is about twice
the figure of the first landing's vdd/2 divider.
