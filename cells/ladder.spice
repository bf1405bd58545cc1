* reference ladder, 12 segments of 50 ohm
.subckt ladder VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 VSS
* four 10u x 7.4u pieces a segment, about 0.09% sigma

* segment 1
XR1a TAP1 VREFN VSS rppd w=10u l=7.4u b=0
XR1b TAP1 VREFN VSS rppd w=10u l=7.4u b=0
XR1c TAP1 VREFN VSS rppd w=10u l=7.4u b=0
XR1d TAP1 VREFN VSS rppd w=10u l=7.4u b=0

* segment 2
XR2a TAP2 TAP1 VSS rppd w=10u l=7.4u b=0
XR2b TAP2 TAP1 VSS rppd w=10u l=7.4u b=0
XR2c TAP2 TAP1 VSS rppd w=10u l=7.4u b=0
XR2d TAP2 TAP1 VSS rppd w=10u l=7.4u b=0

* segment 3
XR3a TAP3 TAP2 VSS rppd w=10u l=7.4u b=0
XR3b TAP3 TAP2 VSS rppd w=10u l=7.4u b=0
XR3c TAP3 TAP2 VSS rppd w=10u l=7.4u b=0
XR3d TAP3 TAP2 VSS rppd w=10u l=7.4u b=0

* segment 4
XR4a TAP4 TAP3 VSS rppd w=10u l=7.4u b=0
XR4b TAP4 TAP3 VSS rppd w=10u l=7.4u b=0
XR4c TAP4 TAP3 VSS rppd w=10u l=7.4u b=0
XR4d TAP4 TAP3 VSS rppd w=10u l=7.4u b=0

* segment 5
XR5a TAP5 TAP4 VSS rppd w=10u l=7.4u b=0
XR5b TAP5 TAP4 VSS rppd w=10u l=7.4u b=0
XR5c TAP5 TAP4 VSS rppd w=10u l=7.4u b=0
XR5d TAP5 TAP4 VSS rppd w=10u l=7.4u b=0

* segment 6
XR6a TAP6 TAP5 VSS rppd w=10u l=7.4u b=0
XR6b TAP6 TAP5 VSS rppd w=10u l=7.4u b=0
XR6c TAP6 TAP5 VSS rppd w=10u l=7.4u b=0
XR6d TAP6 TAP5 VSS rppd w=10u l=7.4u b=0

* segment 7
XR7a TAP7 TAP6 VSS rppd w=10u l=7.4u b=0
XR7b TAP7 TAP6 VSS rppd w=10u l=7.4u b=0
XR7c TAP7 TAP6 VSS rppd w=10u l=7.4u b=0
XR7d TAP7 TAP6 VSS rppd w=10u l=7.4u b=0

* segment 8
XR8a TAP8 TAP7 VSS rppd w=10u l=7.4u b=0
XR8b TAP8 TAP7 VSS rppd w=10u l=7.4u b=0
XR8c TAP8 TAP7 VSS rppd w=10u l=7.4u b=0
XR8d TAP8 TAP7 VSS rppd w=10u l=7.4u b=0

* segment 9
XR9a TAP9 TAP8 VSS rppd w=10u l=7.4u b=0
XR9b TAP9 TAP8 VSS rppd w=10u l=7.4u b=0
XR9c TAP9 TAP8 VSS rppd w=10u l=7.4u b=0
XR9d TAP9 TAP8 VSS rppd w=10u l=7.4u b=0

* segment 10
XR10a TAP10 TAP9 VSS rppd w=10u l=7.4u b=0
XR10b TAP10 TAP9 VSS rppd w=10u l=7.4u b=0
XR10c TAP10 TAP9 VSS rppd w=10u l=7.4u b=0
XR10d TAP10 TAP9 VSS rppd w=10u l=7.4u b=0

* segment 11
XR11a TAP11 TAP10 VSS rppd w=10u l=7.4u b=0
XR11b TAP11 TAP10 VSS rppd w=10u l=7.4u b=0
XR11c TAP11 TAP10 VSS rppd w=10u l=7.4u b=0
XR11d TAP11 TAP10 VSS rppd w=10u l=7.4u b=0

* segment 12
XR12a VREFP TAP11 VSS rppd w=10u l=7.4u b=0
XR12b VREFP TAP11 VSS rppd w=10u l=7.4u b=0
XR12c VREFP TAP11 VSS rppd w=10u l=7.4u b=0
XR12d VREFP TAP11 VSS rppd w=10u l=7.4u b=0
.ends ladder
