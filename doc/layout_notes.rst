Layout
------

rppd without EXTBlock
   Magic writes its rppd cells without EXTBlock (111/0), and a trial layout showed LVS no resistor at all.
   After ``gds write`` the script copies the pSD box of each rppd cell onto 111/0 with KLayout, which is how the kit's own rppd PCell draws it.

Label positions all read as zero
   ``findlabel`` in Magic without a display reported "The box is not in the same coordinate system as the window", so every device pin position read as 0 and LVS found shorts between unrelated ports.
   Setting the box inside the freshly loaded device cell before ``findlabel`` fixed it.

Vias with no cut
   Magic makes no via cut in a region narrower than 0.2 um, and the via regions on the 0.2 um MOS columns came out 0.195 um wide where both edges were rounded to the grid separately.
   The tails and sources were open.
   Device positions are now snapped before the vias are placed, and via regions on columns are 0.22 um wide.

M2.b inside the generated MOS cells
   With the diffusion vias over the whole finger, the generator's M2 on source and drain ends 0.105 um from its own M2 gate pad, which gave 792 M2.b errors.
   The diffusion vias now cover 80% of the finger.

Q matching load bases floating
   The VCM strap of the Q matching load stopped at the outer HBT row and missed the outer base channel, so the bases of eight idle HBTs floated.
   The strap now reaches the outer channel.

Ring Q taps open
   The track that joins the Q ends of the ring stopped short of its M4 strap to the QP and QN buses, and LVS showed QP and QN each missing two rppd ends.
   The track now runs past the strap.

Heavy folder outputs
   The first clean layout put 331 to 375 fF of wiring on QP, QN, IP and IN (96 fF of it between QP and QN), from full-width tracks 0.4 to 0.8 um apart and full-length M2 on every PU source column.
   The collector tracks are now 0.6 um wide and 2.8 um apart, AVDD and VCM run between the P and N tracks, the source and band tracks span only their devices, and the PU source columns reach AVDD through via stacks.
   The outputs now carry 204 to 225 fF.

Tail drains open at the longer NU
   With NU at 10u/2u the drain of a tail unit lies 1.19 um from its centre, but its emitter track still ended 1.0 um past the outermost unit.
   Where no emitter strap carried the track further, the drain via of the first unit stopped 0.08 um short of the track, which left 19 units open in LVS and gave 19 M3.b errors.
   The tracks now run 0.3 um past the outermost drain vias, whatever the gate length.
