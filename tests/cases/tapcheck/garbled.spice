* tap
.subckt tap VDD
%% garbled
