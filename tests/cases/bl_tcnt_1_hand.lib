/* Made-up numbers, written by hand for tests/test_counter.py: bl_tcnt_1 in the form of the kit's sg13g2_dfrbp_1, linear in every index */
library (bitloom_typ_1p20V_25C) {
  comment : "bit-loom slices for IHP SG13G2";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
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
  lu_table_template (bitloom_8x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04097, 0.08456, 0.1695, 0.3349, 0.6571, 1.285, 2.5074");
    index_2 ("0.001, 0.003613, 0.009638, 0.02354, 0.05559, 0.1295, 0.3");
  }
  lu_table_template (bitloom_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3349, 2.5074");
    index_2 ("0.0186, 0.3349, 2.5074");
  }
  cell (bl_tcnt_1) {
    area : 277.2;
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "(T^IQ)";
    }
    pin (T) {
      direction : input;
      nextstate_type : "data";
      capacitance : 0.0031;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (bitloom_constraint_3x3) {
          index_1 ("0.0186, 0.3349, 2.5074");
          index_2 ("0.0186, 0.3349, 2.5074");
          values ( \
            "-0.036838, 0.001118, 0.261818", \
            "-0.021023, 0.016933, 0.277633", \
            "0.087602, 0.125558, 0.386258" \
          );
        }
        fall_constraint (bitloom_constraint_3x3) {
          index_1 ("0.0186, 0.3349, 2.5074");
          index_2 ("0.0186, 0.3349, 2.5074");
          values ( \
            "-0.027396, 0.004234, 0.221484", \
            "-0.014744, 0.016886, 0.234136", \
            "0.072156, 0.103786, 0.321036" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (bitloom_constraint_3x3) {
          index_1 ("0.0186, 0.3349, 2.5074");
          index_2 ("0.0186, 0.3349, 2.5074");
          values ( \
            "0.11372, 0.08209, -0.13516", \
            "0.20861, 0.17698, -0.04027", \
            "0.86036, 0.82873, 0.61148" \
          );
        }
        fall_constraint (bitloom_constraint_3x3) {
          index_1 ("0.0186, 0.3349, 2.5074");
          index_2 ("0.0186, 0.3349, 2.5074");
          values ( \
            "0.12872, 0.103416, -0.070384", \
            "0.217284, 0.19198, 0.01818", \
            "0.825584, 0.80028, 0.62648" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.0042;
      max_transition : 2.5074;
      min_period : 0.42;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0048;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (bitloom_constraint_3x3) {
          index_1 ("0.0186, 0.3349, 2.5074");
          index_2 ("0.0186, 0.3349, 2.5074");
          values ( \
            "0.07279, 0.056975, -0.05165", \
            "0.13605, 0.120235, 0.01161", \
            "0.57055, 0.554735, 0.44611" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (bitloom_constraint_3x3) {
          index_1 ("0.0186, 0.3349, 2.5074");
          index_2 ("0.0186, 0.3349, 2.5074");
          values ( \
            "0.02186, 0.034512, 0.121412", \
            "0.040838, 0.05349, 0.14039", \
            "0.171188, 0.18384, 0.27074" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (bitloom_8x7) {
          index_1 ("0.0186, 0.04097, 0.08456, 0.1695, 0.3349, 0.6571, 1.285, 2.5074");
          index_2 ("0.001, 0.003613, 0.009638, 0.02354, 0.05559, 0.1295, 0.3");
          values ( \
            "0.18865, 0.199102, 0.223202, 0.27881, 0.40701, 0.70265, 1.38465", \
            "0.194242, 0.204694, 0.228794, 0.284403, 0.412602, 0.708242, 1.39024", \
            "0.20514, 0.215592, 0.239692, 0.2953, 0.4235, 0.71914, 1.40114", \
            "0.226375, 0.236827, 0.260927, 0.316535, 0.444735, 0.740375, 1.42237", \
            "0.267725, 0.278177, 0.302277, 0.357885, 0.486085, 0.781725, 1.46372", \
            "0.348275, 0.358727, 0.382827, 0.438435, 0.566635, 0.862275, 1.54427", \
            "0.50525, 0.515702, 0.539802, 0.59541, 0.72361, 1.01925, 1.70125", \
            "0.81085, 0.821302, 0.845402, 0.90101, 1.02921, 1.32485, 2.00685" \
          );
        }
        rise_transition (bitloom_8x7) {
          index_1 ("0.0186, 0.04097, 0.08456, 0.1695, 0.3349, 0.6571, 1.285, 2.5074");
          index_2 ("0.001, 0.003613, 0.009638, 0.02354, 0.05559, 0.1295, 0.3");
          values ( \
            "0.03793, 0.056221, 0.098396, 0.19571, 0.42006, 0.93743, 2.13093", \
            "0.0390485, 0.0573395, 0.0995145, 0.196828, 0.421178, 0.938549, 2.13205", \
            "0.041228, 0.059519, 0.101694, 0.199008, 0.423358, 0.940728, 2.13423", \
            "0.045475, 0.063766, 0.105941, 0.203255, 0.427605, 0.944975, 2.13848", \
            "0.053745, 0.072036, 0.114211, 0.211525, 0.435875, 0.953245, 2.14675", \
            "0.069855, 0.088146, 0.130321, 0.227635, 0.451985, 0.969355, 2.16285", \
            "0.10125, 0.119541, 0.161716, 0.25903, 0.48338, 1.00075, 2.19425", \
            "0.16237, 0.180661, 0.222836, 0.32015, 0.5445, 1.06187, 2.25537" \
          );
        }
        cell_fall (bitloom_8x7) {
          index_1 ("0.0186, 0.04097, 0.08456, 0.1695, 0.3349, 0.6571, 1.285, 2.5074");
          index_2 ("0.001, 0.003613, 0.009638, 0.02354, 0.05559, 0.1295, 0.3");
          values ( \
            "0.167592, 0.176738, 0.197825, 0.246482, 0.358657, 0.617342, 1.21409", \
            "0.172513, 0.181659, 0.202746, 0.251403, 0.363578, 0.622263, 1.21901", \
            "0.182103, 0.191249, 0.212336, 0.260993, 0.373168, 0.631853, 1.2286", \
            "0.20079, 0.209936, 0.231023, 0.27968, 0.391855, 0.65054, 1.24729", \
            "0.237178, 0.246324, 0.267411, 0.316068, 0.428243, 0.686928, 1.28368", \
            "0.308062, 0.317207, 0.338295, 0.386952, 0.499127, 0.757812, 1.35456", \
            "0.4462, 0.455345, 0.476433, 0.52509, 0.637265, 0.89595, 1.4927", \
            "0.715128, 0.724274, 0.745361, 0.794018, 0.906193, 1.16488, 1.76163" \
          );
        }
        fall_transition (bitloom_8x7) {
          index_1 ("0.0186, 0.04097, 0.08456, 0.1695, 0.3349, 0.6571, 1.285, 2.5074");
          index_2 ("0.001, 0.003613, 0.009638, 0.02354, 0.05559, 0.1295, 0.3");
          values ( \
            "0.031244, 0.0456155, 0.078753, 0.155214, 0.331489, 0.737994, 1.67574", \
            "0.0321388, 0.0465103, 0.0796478, 0.156109, 0.332384, 0.738889, 1.67664", \
            "0.0338824, 0.0482539, 0.0813914, 0.157852, 0.334127, 0.740632, 1.67838", \
            "0.03728, 0.0516515, 0.084789, 0.16125, 0.337525, 0.74403, 1.68178", \
            "0.043896, 0.0582675, 0.091405, 0.167866, 0.344141, 0.750646, 1.6884", \
            "0.056784, 0.0711555, 0.104293, 0.180754, 0.357029, 0.763534, 1.70128", \
            "0.0819, 0.0962715, 0.129409, 0.20587, 0.382145, 0.78865, 1.7264", \
            "0.130796, 0.145168, 0.178305, 0.254766, 0.431041, 0.837546, 1.7753" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (bitloom_8x7) {
          index_1 ("0.0186, 0.04097, 0.08456, 0.1695, 0.3349, 0.6571, 1.285, 2.5074");
          index_2 ("0.001, 0.003613, 0.009638, 0.02354, 0.05559, 0.1295, 0.3");
          values ( \
            "0.15908, 0.168226, 0.189313, 0.23797, 0.350145, 0.60883, 1.20558", \
            "0.165791, 0.174936, 0.196024, 0.244681, 0.356856, 0.615541, 1.21229", \
            "0.178868, 0.188014, 0.209101, 0.257758, 0.369933, 0.628618, 1.22537", \
            "0.20435, 0.213496, 0.234583, 0.28324, 0.395415, 0.6541, 1.25085", \
            "0.25397, 0.263115, 0.284203, 0.33286, 0.445035, 0.70372, 1.30047", \
            "0.35063, 0.359775, 0.380863, 0.42952, 0.541695, 0.80038, 1.39713", \
            "0.539, 0.548145, 0.569233, 0.61789, 0.730065, 0.98875, 1.5855", \
            "0.90572, 0.914865, 0.935953, 0.98461, 1.09679, 1.35547, 1.95222" \
          );
        }
        fall_transition (bitloom_8x7) {
          index_1 ("0.0186, 0.04097, 0.08456, 0.1695, 0.3349, 0.6571, 1.285, 2.5074");
          index_2 ("0.001, 0.003613, 0.009638, 0.02354, 0.05559, 0.1295, 0.3");
          values ( \
            "0.031244, 0.0456155, 0.078753, 0.155214, 0.331489, 0.737994, 1.67574", \
            "0.0321388, 0.0465103, 0.0796478, 0.156109, 0.332384, 0.738889, 1.67664", \
            "0.0338824, 0.0482539, 0.0813914, 0.157852, 0.334127, 0.740632, 1.67838", \
            "0.03728, 0.0516515, 0.084789, 0.16125, 0.337525, 0.74403, 1.68178", \
            "0.043896, 0.0582675, 0.091405, 0.167866, 0.344141, 0.750646, 1.6884", \
            "0.056784, 0.0711555, 0.104293, 0.180754, 0.357029, 0.763534, 1.70128", \
            "0.0819, 0.0962715, 0.129409, 0.20587, 0.382145, 0.78865, 1.7264", \
            "0.130796, 0.145168, 0.178305, 0.254766, 0.431041, 0.837546, 1.7753" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (bitloom_8x7) {
          index_1 ("0.0186, 0.04097, 0.08456, 0.1695, 0.3349, 0.6571, 1.285, 2.5074");
          index_2 ("0.001, 0.003613, 0.009638, 0.02354, 0.05559, 0.1295, 0.3");
          values ( \
            "0.15865, 0.169102, 0.193202, 0.24881, 0.37701, 0.67265, 1.35465", \
            "0.164242, 0.174694, 0.198794, 0.254402, 0.382602, 0.678242, 1.36024", \
            "0.17514, 0.185592, 0.209692, 0.2653, 0.3935, 0.68914, 1.37114", \
            "0.196375, 0.206827, 0.230927, 0.286535, 0.414735, 0.710375, 1.39237", \
            "0.237725, 0.248177, 0.272277, 0.327885, 0.456085, 0.751725, 1.43372", \
            "0.318275, 0.328727, 0.352827, 0.408435, 0.536635, 0.832275, 1.51428", \
            "0.47525, 0.485702, 0.509802, 0.56541, 0.69361, 0.98925, 1.67125", \
            "0.78085, 0.791302, 0.815402, 0.87101, 0.99921, 1.29485, 1.97685" \
          );
        }
        rise_transition (bitloom_8x7) {
          index_1 ("0.0186, 0.04097, 0.08456, 0.1695, 0.3349, 0.6571, 1.285, 2.5074");
          index_2 ("0.001, 0.003613, 0.009638, 0.02354, 0.05559, 0.1295, 0.3");
          values ( \
            "0.03793, 0.056221, 0.098396, 0.19571, 0.42006, 0.93743, 2.13093", \
            "0.0390485, 0.0573395, 0.0995145, 0.196828, 0.421178, 0.938549, 2.13205", \
            "0.041228, 0.059519, 0.101694, 0.199008, 0.423358, 0.940728, 2.13423", \
            "0.045475, 0.063766, 0.105941, 0.203255, 0.427605, 0.944975, 2.13848", \
            "0.053745, 0.072036, 0.114211, 0.211525, 0.435875, 0.953245, 2.14675", \
            "0.069855, 0.088146, 0.130321, 0.227635, 0.451985, 0.969355, 2.16285", \
            "0.10125, 0.119541, 0.161716, 0.25903, 0.48338, 1.00075, 2.19425", \
            "0.16237, 0.180661, 0.222836, 0.32015, 0.5445, 1.06187, 2.25537" \
          );
        }
        cell_fall (bitloom_8x7) {
          index_1 ("0.0186, 0.04097, 0.08456, 0.1695, 0.3349, 0.6571, 1.285, 2.5074");
          index_2 ("0.001, 0.003613, 0.009638, 0.02354, 0.05559, 0.1295, 0.3");
          values ( \
            "0.147592, 0.156738, 0.177825, 0.226482, 0.338657, 0.597342, 1.19409", \
            "0.152513, 0.161659, 0.182746, 0.231403, 0.343578, 0.602263, 1.19901", \
            "0.162103, 0.171249, 0.192336, 0.240993, 0.353168, 0.611853, 1.2086", \
            "0.18079, 0.189936, 0.211023, 0.25968, 0.371855, 0.63054, 1.22729", \
            "0.217178, 0.226324, 0.247411, 0.296068, 0.408243, 0.666928, 1.26368", \
            "0.288062, 0.297207, 0.318295, 0.366952, 0.479127, 0.737812, 1.33456", \
            "0.4262, 0.435345, 0.456433, 0.50509, 0.617265, 0.87595, 1.4727", \
            "0.695128, 0.704273, 0.725361, 0.774018, 0.886193, 1.14488, 1.74163" \
          );
        }
        fall_transition (bitloom_8x7) {
          index_1 ("0.0186, 0.04097, 0.08456, 0.1695, 0.3349, 0.6571, 1.285, 2.5074");
          index_2 ("0.001, 0.003613, 0.009638, 0.02354, 0.05559, 0.1295, 0.3");
          values ( \
            "0.031244, 0.0456155, 0.078753, 0.155214, 0.331489, 0.737994, 1.67574", \
            "0.0321388, 0.0465103, 0.0796478, 0.156109, 0.332384, 0.738889, 1.67664", \
            "0.0338824, 0.0482539, 0.0813914, 0.157852, 0.334127, 0.740632, 1.67838", \
            "0.03728, 0.0516515, 0.084789, 0.16125, 0.337525, 0.74403, 1.68178", \
            "0.043896, 0.0582675, 0.091405, 0.167866, 0.344141, 0.750646, 1.6884", \
            "0.056784, 0.0711555, 0.104293, 0.180754, 0.357029, 0.763534, 1.70128", \
            "0.0819, 0.0962715, 0.129409, 0.20587, 0.382145, 0.78865, 1.7264", \
            "0.130796, 0.145168, 0.178305, 0.254766, 0.431041, 0.837546, 1.7753" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (bitloom_8x7) {
          index_1 ("0.0186, 0.04097, 0.08456, 0.1695, 0.3349, 0.6571, 1.285, 2.5074");
          index_2 ("0.001, 0.003613, 0.009638, 0.02354, 0.05559, 0.1295, 0.3");
          values ( \
            "0.13958, 0.150032, 0.174132, 0.22974, 0.35794, 0.65358, 1.33558", \
            "0.146291, 0.156743, 0.180843, 0.236451, 0.364651, 0.660291, 1.34229", \
            "0.159368, 0.16982, 0.19392, 0.249528, 0.377728, 0.673368, 1.35537", \
            "0.18485, 0.195302, 0.219402, 0.27501, 0.40321, 0.69885, 1.38085", \
            "0.23447, 0.244922, 0.269022, 0.32463, 0.45283, 0.74847, 1.43047", \
            "0.33113, 0.341582, 0.365682, 0.42129, 0.54949, 0.84513, 1.52713", \
            "0.5195, 0.529952, 0.554052, 0.60966, 0.73786, 1.0335, 1.7155", \
            "0.88622, 0.896672, 0.920772, 0.97638, 1.10458, 1.40022, 2.08222" \
          );
        }
        rise_transition (bitloom_8x7) {
          index_1 ("0.0186, 0.04097, 0.08456, 0.1695, 0.3349, 0.6571, 1.285, 2.5074");
          index_2 ("0.001, 0.003613, 0.009638, 0.02354, 0.05559, 0.1295, 0.3");
          values ( \
            "0.03793, 0.056221, 0.098396, 0.19571, 0.42006, 0.93743, 2.13093", \
            "0.0390485, 0.0573395, 0.0995145, 0.196828, 0.421178, 0.938549, 2.13205", \
            "0.041228, 0.059519, 0.101694, 0.199008, 0.423358, 0.940728, 2.13423", \
            "0.045475, 0.063766, 0.105941, 0.203255, 0.427605, 0.944975, 2.13848", \
            "0.053745, 0.072036, 0.114211, 0.211525, 0.435875, 0.953245, 2.14675", \
            "0.069855, 0.088146, 0.130321, 0.227635, 0.451985, 0.969355, 2.16285", \
            "0.10125, 0.119541, 0.161716, 0.25903, 0.48338, 1.00075, 2.19425", \
            "0.16237, 0.180661, 0.222836, 0.32015, 0.5445, 1.06187, 2.25537" \
          );
        }
      }
    }
    pin (VDDA) {
      direction : inout;
    }
    pin (VBIAS) {
      direction : inout;
    }
  }
}
