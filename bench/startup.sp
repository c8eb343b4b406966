startup: enable to the first settled 15 ke- hit, 1 nA leakage
.include $ROOT/bench/startup_body.spice
.end
