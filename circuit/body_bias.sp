Well bias
.subckt body_bias vbp vbn vdd vss
* zero forward bias until the regulating loop is in place
xrp vdd vbp vss rppd w=0.5u l=5u b=0
xrn vbn vss vss rppd w=0.5u l=5u b=0
xcp vbp vdd cap_cmim w=50u l=50u
xcn vbn vss cap_cmim w=50u l=50u
.ends body_bias
