* wake_offset: the wake at 100 uV rms with 7.4 mV of offset in series with inp (S3)
.param arms=100u ofsv=7.4m
.include common/wake_body.inc
.end
