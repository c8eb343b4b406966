startup_code3: enable to the first settled 15 ke- hit at the highest Krummenacher tail code
.include $ROOT/bench/startup_body.spice
.param tail_code1=1 tail_code0=1
.end
