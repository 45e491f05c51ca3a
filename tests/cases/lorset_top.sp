* Two-block top level for the part reader
.subckt lorset ref tank_p tank_n vtune_out vdd vss
xbias ibias vpreset vdd vss bias $ bias first
xfilter vtune preset_en vpreset vdd vss
+ loop_filter
xosc tank_p tank_n vtune ibias vdd vss osc w=2u
.ends lorset
