* wake: enable edge to a valid RSSI, fast mode, 1 mV rms
.param arms=1m ofsv=0
.include common/wake_body.inc
.end
