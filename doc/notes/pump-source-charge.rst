Pump: charge from the switched mirror sources
=============================================

With the switches in the sources of long-channel mirror devices, the first pump draft
left 15 to 60 fC per side and per pulse flowing into the output for several nanoseconds
after each switch opened, against a signal of about 12 fC. At zero phase error the net
charge was +13 to +23 fC, worth 300 to 500 ps of offset. In the first closed loop at
typical, run with that draft, vctrl stepped down by about 50 mV on every reference edge
and the static phase offset read 83.5 ps.

Cause: when a source switch opens, the mirror device's source node and channel still
hold charge, and the mirror goes on conducting it into the output until the node has
drained.

Fix: each side got a park path. When the side is off, two switches and two small
inverters tie the mirror's source to the cascode bias and hold the mirror device off, so
the node never floats. The pump's own decoupling on ibias, the PMOS gate, the cascode
bias and nbias holds the gates during the pulse. The same lock run at typical with the
mended pump read 0.59 ps (``signoff sim`` of the lock bench, schematic).
