* calstep_ldo top level
.subckt calstep_ldo VIN VSS VOUT VREF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC EN57 EN56 EN55 EN54 EN53 EN52 EN51 EN50 EN49 EN48 EN47 EN46 EN45 EN44 EN43 EN42 EN41 EN40 EN39 EN38 EN37 EN36 EN35 EN34 EN33 EN32 EN31 EN30 EN29 EN28 EN27 EN26 EN25 EN24 EN23 EN22 EN21 EN20 EN19 EN18 EN17 EN16 EN15 EN14 EN13 EN12 EN11 EN10 EN9 EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 DIS

* feedback and reference
xdiv VOUT VREF VSS VFB VREFI divider

* comparator with trim and latch
xcmp VIN VSS CLK VREFI VFB OUTP OUTN XP XN comparator
xtrim VIN VSS XP XN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim
xlatch VIN VSS OUTN OUTP DEC DECB srlatch

* pass array, discharge and output capacitor
xpass VIN VSS VOUT EN57 EN56 EN55 EN54 EN53 EN52 EN51 EN50 EN49 EN48 EN47 EN46 EN45 EN44 EN43 EN42 EN41 EN40 EN39 EN38 EN37 EN36 EN35 EN34 EN33 EN32 EN31 EN30 EN29 EN28 EN27 EN26 EN25 EN24 EN23 EN22 EN21 EN20 EN19 EN18 EN17 EN16 EN15 EN14 EN13 EN12 EN11 EN10 EN9 EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 DEC passarray
xdis VIN VSS VOUT DIS discharge
xcap VOUT VSS outcap

* wire loads
cw_clk CLK VSS 10f
cw_vfb VFB VSS 5f
cw_vrefi VREFI VSS 5f
cw_outp OUTP VSS 3f
cw_outn OUTN VSS 3f
cw_dec DEC VSS 20f
.ends calstep_ldo
