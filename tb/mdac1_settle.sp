mdac1_settle: drawn first-stage residue settling and static error
* ---------------------------------------------------------------------------
* mdac1_settle.sp: residue bench on the drawn MDAC1
* ---------------------------------------------------------------------------
* MDAC1 comes extracted from the configuration's cells. The bias cell is not
* drawn with it, so its schematic is included here.

.include cells/bias.spice
.include tb/mdac_settle.inc
.end
