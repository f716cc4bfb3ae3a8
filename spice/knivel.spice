* Knivel top level: the analog level and the synthesised trim logic.
.subckt knivel VDD VSS VDDREP RFIN RFOUT VREF CLK RST_N DONE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xanalog VDD VSS VDDREP RFIN RFOUT VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF CMPCLK CMP knivel_analog
xlogic VDD VSS CLK RST_N CMP CMPCLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF DONE knivel_sar
.ends knivel
