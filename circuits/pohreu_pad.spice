* pohreu_pad: one of Pohreu's RF pads (RFIN, RFOUT), the kit's bondpad with its 2 kV ESD diodes.
* Ports: PAD (the pin) VDD VSS. Drawn by layout/pohreu_pad.py with the kit's PCells.
* The bondpad (80 um octagon on TopMetal2, the kit's PCell) is wiring here: the kit's bondpad
* subcircuit is an empty placeholder and its LVS deck extracts no pad device, so the pad's
* capacitance to the substrate (about 25 fF) is the extraction's, never a device of this file.
.subckt pohreu_pad PAD VDD VSS
* diodevdd_2kv: p+ in n-well, PAD to VDD; carries a positive strike to the supply and on to the
* chip's rail clamp. The kit's 2 kV cell (35 um2 junction, 8.3 ohm, about 30 fF at 0 V): the
* smallest of the kit's ESD diodes, since each fF here is part of the input match.
XDVDD VDD PAD VSS diodevdd_2kv
* diodevss_2kv: n+ in p-substrate, VSS to PAD; carries a negative strike from the substrate
* (5.7 ohm, about 33 fF at 0 V).
XDVSS VDD PAD VSS diodevss_2kv
.ends pohreu_pad
