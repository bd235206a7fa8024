* lovdropreg DC error at 1 mA

.include board.inc
.include loop.inc

* output setting and body bias of the corner
.csparam vsel={vsel}
.csparam fbb={fbb}

.include dc.inc
