# magic -dnull -noconsole -rcfile sky130A.magicrc ilka/lef.tcl, from the folder of the .mag files
foreach cell $::env(ILKA_CELLS) {
    load $cell
    lef write $::env(ILKA_LEF_DIR)/$cell.lef
}
quit -noprompt
