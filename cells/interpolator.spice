* interpolation ring
.subckt interpolator QP QN IP IN PH1P PH2P PH3P PH5P PH6P PH7P PH1N PH2N PH3N PH5N PH6N PH7N VSS
* Each quarter is 2.8 kohm. Segment ratios are fitted on the simulated tt folds
* so that every phase crosses zero on its code transition (pure sines would
* give 0.293, 0.207, 0.207, 0.293).

* QP to IN
XRQP_1 QP PH1P VSS rppd w=2u l=6.22u b=0
XRPH1P_2 PH1P PH2P VSS rppd w=2u l=4.21u b=0
XRPH2P_3 PH2P PH3P VSS rppd w=2u l=4.16u b=0
XRPH3P_4 PH3P IN VSS rppd w=2u l=6.09u b=0

* IN to QN
XRIN_1 IN PH5P VSS rppd w=2u l=6.05u b=0
XRPH5P_2 PH5P PH6P VSS rppd w=2u l=4.17u b=0
XRPH6P_3 PH6P PH7P VSS rppd w=2u l=4.21u b=0
XRPH7P_4 PH7P QN VSS rppd w=2u l=6.25u b=0

* QN to IP
XRQN_1 QN PH1N VSS rppd w=2u l=6.22u b=0
XRPH1N_2 PH1N PH2N VSS rppd w=2u l=4.21u b=0
XRPH2N_3 PH2N PH3N VSS rppd w=2u l=4.16u b=0
XRPH3N_4 PH3N IP VSS rppd w=2u l=6.09u b=0

* IP to QP
XRIP_1 IP PH5N VSS rppd w=2u l=6.05u b=0
XRPH5N_2 PH5N PH6N VSS rppd w=2u l=4.17u b=0
XRPH6N_3 PH6N PH7N VSS rppd w=2u l=4.21u b=0
XRPH7N_4 PH7N QP VSS rppd w=2u l=6.25u b=0
.ends interpolator
