# Writes doc/CELL_layout.png from the drawn GDS of the cell that CELL names. Magic plots with the
# display's layer styles, which it loads only on a real display, so this runs under Xvfb; with -dnull
# the plot shows little more than the contact cuts.
set cell $env(CELL)
gds read build/layout/$cell.gds
load $cell
select top cell
expand
plot pnm build/layout/$cell.pnm 900

# PNM TO PNG
image create photo picture -file build/layout/$cell.pnm
picture write doc/${cell}_layout.png -format png
quit -noprompt
