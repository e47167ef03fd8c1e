/* The CI and CO pins of the draft bl_fa_1 at typ_1p20V_25C, cut from its characterisation */
library (bitloom_typ_1p20V_25C) {
  comment : "bit-loom slices for IHP SG13G2";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (bitloom_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : bitloom_typ_1p20V_25C;
  lu_table_template (bitloom_9x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.002, 0.004, 0.008, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (bitloom_9x11_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.002, 0.004, 0.008, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (bl_fa_1) {
    area : 277.2;
    pin (CI) {
      direction : input;
      capacitance : 0.00946454;
      rise_capacitance : 0.00945942;
      rise_capacitance_range (0.0074198, 0.00957525);
      fall_capacitance : 0.00946967;
      fall_capacitance_range (0.00762772, 0.00958208);
      max_transition : 2.5074;
    }
    pin (CO) {
      direction : output;
      function : "(A&B)|(A&CI)|(B&CI)";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (bitloom_9x11) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.109204, 0.113857, 0.12185, 0.135073, 0.154485, 0.175224, 0.211381, 0.268755, 0.362179, 0.516628, 0.77454", \
            "0.115469, 0.120106, 0.1281, 0.14132, 0.160767, 0.181422, 0.217607, 0.275006, 0.368418, 0.522918, 0.780767", \
            "0.121233, 0.125851, 0.133823, 0.147061, 0.166465, 0.187202, 0.223361, 0.28074, 0.374155, 0.528478, 0.786581", \
            "0.139567, 0.144215, 0.152164, 0.165356, 0.184724, 0.205473, 0.241623, 0.299008, 0.392435, 0.546742, 0.80491", \
            "0.170652, 0.175255, 0.183175, 0.196393, 0.215724, 0.236441, 0.272595, 0.329996, 0.423373, 0.577991, 0.835827", \
            "0.223832, 0.229139, 0.237959, 0.252242, 0.272647, 0.293747, 0.330079, 0.387405, 0.480771, 0.635472, 0.893021", \
            "0.297577, 0.304062, 0.314977, 0.332096, 0.354979, 0.377888, 0.415766, 0.473769, 0.567427, 0.721943, 0.978485", \
            "0.39627, 0.404336, 0.418269, 0.439555, 0.468031, 0.494811, 0.536082, 0.59561, 0.689347, 0.844251, 1.10119", \
            "0.528289, 0.538293, 0.555651, 0.5831, 0.619792, 0.654068, 0.703623, 0.768623, 0.864123, 1.01852, 1.27614" \
          );
        }
        rise_transition (bitloom_9x11) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0283872, 0.0316449, 0.0377909, 0.0493677, 0.0694078, 0.0939046, 0.140323, 0.218809, 0.352537, 0.577441, 0.95035", \
            "0.0284014, 0.031592, 0.0378271, 0.049361, 0.069524, 0.0940333, 0.140396, 0.218806, 0.35251, 0.577234, 0.950372", \
            "0.028237, 0.0315256, 0.0376511, 0.0494223, 0.0695222, 0.094014, 0.140345, 0.21884, 0.351276, 0.577533, 0.949427", \
            "0.0282117, 0.0315381, 0.03775, 0.0494254, 0.0695534, 0.0939336, 0.140443, 0.218845, 0.35233, 0.577517, 0.950887", \
            "0.0285251, 0.0317699, 0.0378266, 0.0495677, 0.0697277, 0.0941909, 0.140334, 0.21872, 0.352722, 0.57685, 0.95051", \
            "0.0344566, 0.0377806, 0.0434399, 0.0544125, 0.0731168, 0.0967409, 0.141584, 0.21885, 0.351766, 0.576861, 0.953555", \
            "0.045408, 0.0489922, 0.0551554, 0.0655742, 0.0832289, 0.105069, 0.147853, 0.222714, 0.352277, 0.577747, 0.952762", \
            "0.0606761, 0.0652261, 0.0728736, 0.0853405, 0.102693, 0.122544, 0.160855, 0.230537, 0.358127, 0.576203, 0.951185", \
            "0.082787, 0.0884453, 0.0983001, 0.114202, 0.13494, 0.15589, 0.190301, 0.250716, 0.367433, 0.582763, 0.951133" \
          );
        }
        cell_fall (bitloom_9x11) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.133387, 0.138834, 0.148233, 0.163864, 0.186639, 0.211471, 0.252639, 0.314014, 0.410959, 0.569787, 0.833328", \
            "0.138725, 0.144195, 0.153573, 0.16921, 0.191964, 0.216775, 0.257959, 0.319355, 0.416248, 0.575092, 0.838653", \
            "0.143817, 0.149258, 0.158692, 0.174259, 0.197047, 0.221883, 0.263039, 0.324426, 0.421391, 0.580207, 0.843782", \
            "0.160313, 0.165797, 0.175189, 0.190807, 0.213608, 0.238417, 0.279585, 0.341017, 0.438022, 0.596792, 0.86042", \
            "0.189066, 0.194468, 0.203835, 0.219389, 0.242155, 0.266927, 0.308118, 0.369574, 0.466604, 0.625396, 0.889205", \
            "0.240257, 0.246148, 0.256175, 0.272487, 0.295607, 0.320287, 0.361759, 0.423391, 0.520455, 0.679138, 0.943054", \
            "0.309895, 0.316664, 0.328233, 0.34684, 0.372377, 0.398599, 0.442247, 0.505391, 0.603218, 0.761939, 1.02535", \
            "0.397268, 0.405541, 0.419911, 0.442424, 0.472695, 0.501978, 0.549778, 0.615419, 0.714523, 0.874056, 1.13811", \
            "0.504564, 0.514691, 0.532368, 0.560614, 0.598617, 0.63478, 0.690967, 0.762768, 0.865053, 1.02502, 1.28857" \
          );
        }
        fall_transition (bitloom_9x11) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0328819, 0.0366112, 0.0434943, 0.0559625, 0.0800948, 0.103998, 0.147203, 0.21915, 0.341887, 0.551898, 0.911579", \
            "0.032899, 0.0367597, 0.0434668, 0.055956, 0.0800974, 0.103994, 0.14723, 0.219063, 0.341811, 0.55208, 0.909417", \
            "0.0329948, 0.0366063, 0.0437211, 0.0560168, 0.0801794, 0.104025, 0.14729, 0.219041, 0.341636, 0.553188, 0.91134", \
            "0.0328213, 0.0366578, 0.0435056, 0.0557848, 0.0802351, 0.104042, 0.147344, 0.218486, 0.341997, 0.552258, 0.911241", \
            "0.0329643, 0.0367987, 0.0435959, 0.0560989, 0.0805044, 0.104224, 0.147361, 0.219392, 0.34231, 0.552706, 0.910068", \
            "0.0375115, 0.0410877, 0.0479445, 0.0597789, 0.079631, 0.106692, 0.148974, 0.219595, 0.342232, 0.553886, 0.912311", \
            "0.0473277, 0.0514105, 0.0582078, 0.0701679, 0.0893926, 0.11722, 0.157296, 0.22566, 0.344618, 0.554913, 0.911626", \
            "0.0621463, 0.0668137, 0.0749516, 0.0880708, 0.107267, 0.136703, 0.173463, 0.237034, 0.35235, 0.556652, 0.909527", \
            "0.0832654, 0.089422, 0.0995819, 0.115773, 0.137568, 0.170848, 0.20453, 0.26045, 0.365394, 0.564923, 0.917793" \
          );
        }
      }
    }
  }
}
