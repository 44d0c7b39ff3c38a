* cssar common-mode middle window bench
.include ../ip/cs_channel.spice
.include common_mode_mid_stimulus.sp
.include channel_window.sp
.end
