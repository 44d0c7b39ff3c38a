* cssar strobes 50 us apart bench
.include ../ip/cs_channel.spice
.include strobes_stimulus.sp
.include channel_window.sp
.end
