* wake_offset: the wake with the block's own offset budgeted (a case of the plan's second
* review): 100 uV rms input and 7.4 mV DC in series with inp (5 mV of driver offset plus
* 3 sigma of st1's 0.8 mV), fast mode, at ss_cold (the slowest offset-loop slew).
* Same figures as the wake bench.
.param arms=100u ofsv=7.4m
.include common/wake_body.inc
.end
