* placeholder
.subckt kok_mem vdd vss inp inn outp outn dump cpp cpn ibias s sb drv drvb
.ends
