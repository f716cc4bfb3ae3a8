* Knivel top level: the analog level and the synthesised trim logic with its gain decode.
.subckt knivel VDD VSS VDDREP RFIN RFOUT VREF CLK RST_N GAIN1 GAIN0 DONE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xanalog VDD VSS VDDREP RFIN RFOUT VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF CMPCLK CMP
+ THROUGH4 THROUGH2 THROUGH1 DUMP4 DUMP2 DUMP1 knivel_analog
xlogic VDD VSS CLK RST_N CMP GAIN1 GAIN0 CMPCLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF DONE
+ THROUGH4 THROUGH2 THROUGH1 DUMP4 DUMP2 DUMP1 knivel_sar
.ends knivel
