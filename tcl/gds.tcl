# Run inside Magic: writes COITILE_CELL from the folder COITILE_MAG as GDS to COITILE_GDS.
cd $env(COITILE_MAG)
load $env(COITILE_CELL)
gds write $env(COITILE_GDS)
quit -noprompt
