* cssar common-mode low window bench
.include ../ip/cs_channel.spice
.include common_mode_low_stimulus.sp
.include channel_window.sp
.end
