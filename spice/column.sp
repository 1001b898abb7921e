.include bitcell.sp
.include precharge_write.sp
.include sense_amp.sp

.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n clk we sae d q vdd vss vpw

* CELLS
xcell0 bl blb wl0 vdd vss vpw bitcell
xcell1 bl blb wl1 vdd vss vpw bitcell
xcell2 bl blb wl2 vdd vss vpw bitcell
xcell3 bl blb wl3 vdd vss vpw bitcell
xcell4 bl blb wl4 vdd vss vpw bitcell
xcell5 bl blb wl5 vdd vss vpw bitcell
xcell6 bl blb wl6 vdd vss vpw bitcell
xcell7 bl blb wl7 vdd vss vpw bitcell
xcell8 bl blb wl8 vdd vss vpw bitcell
xcell9 bl blb wl9 vdd vss vpw bitcell
xcell10 bl blb wl10 vdd vss vpw bitcell
xcell11 bl blb wl11 vdd vss vpw bitcell
xcell12 bl blb wl12 vdd vss vpw bitcell
xcell13 bl blb wl13 vdd vss vpw bitcell
xcell14 bl blb wl14 vdd vss vpw bitcell
xcell15 bl blb wl15 vdd vss vpw bitcell

* PERIPHERY
xpw bl blb pre_n clk we d vdd vss precharge_write
xsa bl blb sae q vdd vss sense_amp
.ends column
