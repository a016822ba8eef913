mdac_settle: first-stage residue settling and static error over codes 0 to 14
* ---------------------------------------------------------------------------
* mdac_settle.sp: MDAC1 residue settling and static error
* ---------------------------------------------------------------------------

.include cells/mdac1.spice
.include tb/mdac_settle.inc
.end
