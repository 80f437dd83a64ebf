# Writes doc/dt_core_layout.png from the drawn GDS. Magic plots with the display's layer styles,
# which it loads only on a real display, so this runs under Xvfb; with -dnull the plot shows
# little more than the contact cuts.
gds read build/layout/dt_core.gds
load dt_core
select top cell
expand
plot pnm build/layout/dt_core.pnm 900

# PNM TO PNG
image create photo picture -file build/layout/dt_core.pnm
picture write doc/dt_core_layout.png -format png
quit -noprompt
