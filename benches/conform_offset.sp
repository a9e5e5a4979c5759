* conform_offset: the conformance run with 5 mV of driver offset in series with inp (R2)
.param ofsv=5m
.include common/conform_body.inc
.end
