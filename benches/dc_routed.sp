* lovdropreg DC error at 1 mA with the routed controller as transistors, outside CI

.include board.inc
.include routed_loop.inc

* output setting and body bias of the corner
.csparam vsel={vsel}
.csparam fbb={fbb}

.include dc.inc
