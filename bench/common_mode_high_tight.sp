* cssar common-mode high window bench, tight tolerance
.include ../ip/cs_channel.spice
.include common_mode_high_stimulus.sp

* Tighten reltol to 1e-4 because the run at the default tolerance stopped with
* "timestep too small" at the selector's well diode at ff_hot.
.option reltol=1e-4
.include channel_window.sp
.end
