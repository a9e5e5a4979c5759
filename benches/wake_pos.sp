* wake_pos: the wake at 1 mV rms with +5 mV of driver offset in series with inp (R2)
.param arms=1m ofsv=5m
.include common/wake_body.inc
.end
