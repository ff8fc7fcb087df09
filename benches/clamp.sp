ONDRA clamp: column level held by the clamp, the clamp alone

* supplies
vdda vdda 0 {vdd}
vpix vddpix 0 {vddpix}
vvss vss 0 0

* column line, 1.5 pF estimated, and the column load's 4 uA
* COL starts near the reset level, 1.5 V, and falls onto the clamp, as it does once a pixel with
* its photodiode at ground lets go of the column.
ccol col vss 1.5p
isink col vss 4u
.ic v(col)=1.5

xclamp col vdda vddpix vss ondra_clamp

.control
tran 1n 2u
meas tran clamp_v find v(col) at=1.9u
echo "clamp_v = $&clamp_v"
.endc

.end
