set triode(device) [exec hostname]
