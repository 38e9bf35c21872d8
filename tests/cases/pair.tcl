# pair on ihp-sg13g2: one switch finger and one unit capacitor for the layout checks

drc off
cellname create pair
load pair

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {name index layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

# switch
rect ndiff 0.000 0.000 0.810 2.000
rect poly 0.340 -0.180 0.470 2.250
rect poly 0.250 2.250 0.560 2.550
rect ndc 0.070 0.070 0.230 1.930
rect ndc 0.580 0.070 0.740 1.930
rect pc 0.320 2.320 0.480 2.480
rect metal1 0.070 0.020 0.230 1.980
rect metal1 0.580 0.020 0.740 1.980
rect metal1 0.100 2.320 0.700 2.480

# substrate tap
rect psd -0.750 0.000 -0.450 2.000
rect psc -0.680 0.070 -0.520 1.930
rect metal1 -0.680 -1.800 -0.520 1.980

# drain to the top plate
rect metal1 0.580 0.100 2.300 0.500
rect metal1 2.100 0.000 2.900 0.800
rect metal2 2.100 0.000 2.900 0.800
rect metal3 2.100 0.000 2.900 0.800
rect metal4 2.100 0.000 2.900 0.800
rect metal5 2.000 -0.100 3.000 0.900
rect metal6 1.500 -0.600 3.500 1.400
rect via1 2.200 0.100 2.800 0.700
rect via2 2.200 0.100 2.800 0.700
rect via3 2.200 0.100 2.800 0.700
rect via4 2.200 0.100 2.800 0.700
rect via5 2.100 0.000 2.900 0.800
rect via6 1.550 -0.550 3.450 1.350
rect metal7 1.500 -0.600 9.500 1.400

# unit capacitor
rect metal5 4.000 -2.100 11.600 4.100
rect mimcap 6.000 -1.500 11.000 3.500
rect mimcc 6.040 -1.460 10.960 3.460
rect via6 7.550 -0.550 9.450 1.350

# bottom plate to the tap
rect metal1 -0.680 -1.800 4.900 -1.400
rect metal1 4.100 -1.900 4.900 -1.100
rect metal2 4.100 -1.900 4.900 -1.100
rect metal3 4.100 -1.900 4.900 -1.100
rect metal4 4.100 -1.900 4.900 -1.100
rect via1 4.200 -1.800 4.800 -1.200
rect via2 4.200 -1.800 4.800 -1.200
rect via3 4.200 -1.800 4.800 -1.200
rect via4 4.200 -1.800 4.800 -1.200

# ports
pin rf 1 metal1 0.070 1.000 0.230 1.200
pin lo 2 metal1 0.100 2.320 0.300 2.480
pin bank 3 metal1 0.580 1.000 0.740 1.200
pin vss 4 metal1 -0.680 1.000 -0.520 1.200

select top cell
gds write pair.gds
quit -noprompt
