# Replica current in the base resistor

The first version of the new reference put the sink replica XMA straight on a resistor to VSS,
with core B current added into the same resistor. The replica current follows IB_NIC, which is
half constant-gm and half VGS loop, so base followed that mix over the corners as well. In the
probed receiver (scratch operating points, schematic) VBB ran from 0.219 V (ss_cold) to 0.268 V
(ff_cold), and the best resistor value still left a spread of 10%.

Fix: base is a copy of core B current through XRR, made by a flipped follower (XML with its
own 6 uA, XMH as the shunt) so that the replica current goes to VSS through XMH. The copy
first used L = 1 um devices and a 10 um by 0.5 um shunt. At ff_hot_low the shunt's low V_GS
left XML in triode and base read 21 mV under the reference, and a longer shunt moved the
error to DIBL of XML (14 mV at ss_hot). With XDR and XML at L = 4 um and a 4 um by 1 um shunt,
base is within 3 mV of the reference at every corner.
