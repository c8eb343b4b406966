* channel awake from the start: pd, boost and park low

vpd pd_drive 0 0
rpd pd_drive pd 1k
vboost boost_drive 0 0
rboost boost_drive boost 1k
vpark park_drive 0 0
rpark park_drive park 1k
iiref vdd iref dc {iref_a}
.include settings.spice
