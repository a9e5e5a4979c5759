* wake: enable edge to a valid RSSI (specification row wake_time), fast mode, 1 mV rms.
* The post script gives t_valid_us (rssi_valid high and the RSSI within 1 dB of final from
* then on), valid_early_us (time rssi_valid is high while the RSSI is more than 1 dB from
* final: a case of the plan's second review) and gate_rail_mv (design review R7).
.param arms=1m ofsv=0
.include common/wake_body.inc
.end
