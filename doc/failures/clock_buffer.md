# Clock buffer too weak, and I/Q error from its two phases

At a fan-out of about 6 the clock buffer gave 100 ps edges and 150 ps of delay at ss_hot, so
the latches could not finish within a 192 ps half period. It was resized to a fan-out of 3.

CKB through a transmission gate then had a different edge shape from CK through an inverter.
The latches' rising sides lagged differently (18 ps against 8 ps), which gave 1.4 to 2 degrees
of I/Q phase error. Identical final inverters for CK and CKB and a trimmed input inverter
(XPCI, for 50% duty) brought it to 0.6 degrees at tt. This trim is sensitive, so the image
rejection should be watched in mismatch runs.
