* cssar paced window bench
.include ../ip/cs_channel.spice
.include paced_stimulus.sp
.include channel_window.sp
.end
