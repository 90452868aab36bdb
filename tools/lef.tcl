# the macro's abstract, written by Magic from the GDS; run from the project's root
gds read build/gds/cuastim_channel.gds
load cuastim_channel
lef write build/lef/cuastim_channel.lef -hide
quit -noprompt
