model test: a bench with a leaf cell
.include /work/x/sika_track.spice
vdd vdd 0 1.2
.include $ROOT/spice/sika_ota.spice
.csparam records=64
.end
