# Run inside Magic: writes the LEF abstract of COITILE_CELL from COITILE_MAG to COITILE_LEF.
cd $env(COITILE_MAG)
load $env(COITILE_CELL)
select top cell
lef write $env(COITILE_LEF) -hide
quit -noprompt
