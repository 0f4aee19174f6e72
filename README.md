# nor8t

nor8t is a 16-word by 16-bit static RAM macro with byte write enables, for the tightly coupled scratchpad of a small processor core on SKY130. Every bit is a seven-transistor cell with a single-ended write and a decoupled PMOS read. A write floats both rails of the left inverters in the written byte lane, so one NMOS access on a single write bitline flips the cell through a right inverter whose trip is skewed low. A read goes through a two-PMOS stack gated by the storage node, so it cannot disturb the cell.
