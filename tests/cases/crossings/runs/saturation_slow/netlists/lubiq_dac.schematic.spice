* lubiq_dac schematic
