* cssar common-mode high window bench
.include ../ip/cs_channel.spice
.include common_mode_high_stimulus.sp
.include channel_window.sp
.end
