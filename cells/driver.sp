* Output driver: SCL pre-stages and a 5.5 mA pair into the AC-coupled pads
.include driver_pre1.sp
.include driver_pre2.sp
.include driver_out.sp
.subckt driver Y YB PADP PADN VP VN IDRV VDD VSS

* pre-stages
xpre1 Y YB B1 B1B VP VN VDD VSS driver_pre1
xpre2 B1 B1B B2 B2B VP VN VDD VSS driver_pre2

* output pair
* B2 follows Y and drives the PADP side, so the pads rise while Y is low.
xout B2 B2B DP DN IDRV VDD VSS driver_out

* coupling, 3 x 6.67 pF a side, top plates on the pads
xcp1 PADP DP cap_cmim w=66.6u l=66.6u
xcp2 PADP DP cap_cmim w=66.6u l=66.6u
xcp3 PADP DP cap_cmim w=66.6u l=66.6u
xcn1 PADN DN cap_cmim w=66.6u l=66.6u
xcn2 PADN DN cap_cmim w=66.6u l=66.6u
xcn3 PADN DN cap_cmim w=66.6u l=66.6u
.ends driver
