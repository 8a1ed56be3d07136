// Model parameter file

#include "params.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>

namespace haisnap {

namespace {

struct Entry {
  size_t count;
  std::function<void(Parameters&, const std::vector<double>&)> store;
};

double number(const std::string& word, const std::string& where) {
  const char* start = word.c_str();
  char* end = nullptr;
  errno = 0;
  double value = std::strtod(start, &end);
  if (end == start || *end != '\0' || errno == ERANGE || !std::isfinite(value))
    throw ParameterError(where + ": '" + word + "' is no number");
  return value;
}

int integer(double value, const std::string& name, long low, long high) {
  if (value != std::floor(value) || value < low || value > high)
    throw ParameterError(name + " must be an integer from " + std::to_string(low) + " to " +
                         std::to_string(high));
  return static_cast<int>(value);
}

template <size_t N>
Entry array(std::array<double, N> Parameters::*member) {
  return {N, [member](Parameters& p, const std::vector<double>& v) {
            for (size_t i = 0; i < N; i++) (p.*member)[i] = v[i];
          }};
}

Entry scalar(double Parameters::*member) {
  return {1, [member](Parameters& p, const std::vector<double>& v) { p.*member = v[0]; }};
}

Entry code(int Parameters::*member, const std::string& name, long low, long high) {
  return {1, [=](Parameters& p, const std::vector<double>& v) { p.*member = integer(v[0], name, low, high); }};
}

std::map<std::string, Entry> entries() {
  std::map<std::string, Entry> table;
  table["vdd_v"] = scalar(&Parameters::vdd_v);
  table["fref_hz"] = scalar(&Parameters::fref_hz);
  table["dco.l_eff_h"] = scalar(&Parameters::dco_l_eff_h);
  table["dco.c_fixed_f"] = scalar(&Parameters::dco_c_fixed_f);
  table["dco.c_coarse_f"] = array(&Parameters::dco_c_coarse_f);
  table["dco.c_medium_f"] = array(&Parameters::dco_c_medium_f);
  table["dco.c_fine_i_f"] = array(&Parameters::dco_c_fine_i_f);
  table["dco.c_fine_p_f"] = array(&Parameters::dco_c_fine_p_f);
  table["dco.pushing_hz_per_v"] = scalar(&Parameters::dco_pushing_hz_per_v);
  table["dco.tail_code"] = code(&Parameters::dco_tail_code, "dco.tail_code", 0, 15);
  table["dco.phase_noise_dbc_hz"] = array(&Parameters::dco_phase_noise_dbc_hz);
  table["dco.code_delay_s"] = scalar(&Parameters::dco_code_delay_s);
  table["dco.lock_fine_i"] = code(&Parameters::dco_lock_fine_i, "dco.lock_fine_i", 0, 127);
  table["dco.lock_freq_hz"] = scalar(&Parameters::dco_lock_freq_hz);
  table["divider.ckvd2_delay_s"] = scalar(&Parameters::divider_ckvd2_delay_s);
  table["dtc.offset_s"] = scalar(&Parameters::dtc_offset_s);
  table["dtc.cell_s"] = array(&Parameters::dtc_cell_s);
  table["dtc.fine_s"] = array(&Parameters::dtc_fine_s);
  table["dtc.supply_s_per_v"] = scalar(&Parameters::dtc_supply_s_per_v);
  table["dtc.noise_s_rms"] = scalar(&Parameters::dtc_noise_s_rms);
  table["snapshot.offset_s"] = scalar(&Parameters::snapshot_offset_s);
  table["snapshot.miss_s"] = scalar(&Parameters::snapshot_miss_s);
  table["tdc.thresholds_s"] = array(&Parameters::tdc_thresholds_s);
  table["tdc.noise_s_rms"] = scalar(&Parameters::tdc_noise_s_rms);
  table["retimer.ckr_periods"] = code(&Parameters::retimer_ckr_periods, "retimer.ckr_periods", 1, 8);
  table["retimer.ckr_delay_s"] = scalar(&Parameters::retimer_ckr_delay_s);
  table["logic.fcw"] = {1, [](Parameters& p, const std::vector<double>& v) {
                          p.logic_fcw = static_cast<uint32_t>(integer(v[0], "logic.fcw", 1, (1L << 24) - 1));
                        }};
  table["logic.p_gain"] = code(&Parameters::logic_p_gain, "logic.p_gain", 0, 31);
  table["logic.i_gain"] = code(&Parameters::logic_i_gain, "logic.i_gain", 0, 31);
  table["logic.dtc_k"] = code(&Parameters::logic_dtc_k, "logic.dtc_k", 1, 1023);
  table["logic.dtc_r"] = code(&Parameters::logic_dtc_r, "logic.dtc_r", 1, 2047);
  table["logic.tdc_gain"] = code(&Parameters::logic_tdc_gain, "logic.tdc_gain", 1, 65535);
  table["logic.lock_code"] = code(&Parameters::logic_lock_code, "logic.lock_code", 0, 8);
  table["logic.coarse"] = code(&Parameters::logic_coarse, "logic.coarse", 0, 31);
  table["logic.medium"] = code(&Parameters::logic_medium, "logic.medium", 0, 31);
  table["logic.fine_i_init"] = code(&Parameters::logic_fine_i_init, "logic.fine_i_init", 0, 127);
  return table;
}

}  // namespace

Parameters parse_parameters(const std::string& text, const std::string& source) {
  auto table = entries();
  Parameters parameters;
  std::set<std::string> seen;
  std::istringstream lines(text);
  std::string line;
  int number_of_line = 0;

  while (std::getline(lines, line)) {
    number_of_line++;
    std::string where = source + ":" + std::to_string(number_of_line);

    // Drop the comment and split at the equals sign
    auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    auto equals = line.find('=');
    if (equals == std::string::npos) throw ParameterError(where + ": no '=' in '" + line + "'");
    std::istringstream left(line.substr(0, equals));
    std::string name, extra;
    left >> name;
    if (name.empty() || (left >> extra)) throw ParameterError(where + ": garbled name in '" + line + "'");
    std::istringstream right(line.substr(equals + 1));
    std::vector<std::string> words;
    for (std::string word; right >> word;) words.push_back(word);
    if (words.empty()) throw ParameterError(where + ": " + name + " has no value");

    if (!seen.insert(name).second) throw ParameterError(where + ": " + name + " is given twice");

    // Store the corner as text and everything else as numbers
    if (name == "corner") {
      if (words.size() != 1) throw ParameterError(where + ": corner takes one word");
      parameters.corner = words[0];
      continue;
    }
    auto entry = table.find(name);
    if (entry == table.end()) throw ParameterError(where + ": unknown entry " + name);
    if (words.size() != entry->second.count)
      throw ParameterError(where + ": " + name + " takes " + std::to_string(entry->second.count) +
                           " values, not " + std::to_string(words.size()));
    std::vector<double> values;
    for (const auto& word : words) values.push_back(number(word, where + ": " + name));
    try {
      entry->second.store(parameters, values);
    } catch (const ParameterError& error) {
      throw ParameterError(where + ": " + error.what());
    }
  }

  // Require every entry
  std::string missing;
  if (!seen.count("corner")) missing += " corner";
  for (const auto& [name, entry] : table)
    if (!seen.count(name)) missing += " " + name;
  if (!missing.empty()) throw ParameterError(source + ": missing" + missing);

  // Check the values that the model divides by or takes roots of
  auto positive = [&](double value, const char* name) {
    if (!(value > 0)) throw ParameterError(source + ": " + name + " must be positive");
  };
  positive(parameters.vdd_v, "vdd_v");
  positive(parameters.fref_hz, "fref_hz");
  positive(parameters.dco_l_eff_h, "dco.l_eff_h");
  positive(parameters.dco_c_fixed_f, "dco.c_fixed_f");
  positive(parameters.dco_lock_freq_hz, "dco.lock_freq_hz");
  for (double cell : parameters.dtc_cell_s) positive(cell, "every dtc.cell_s");
  for (size_t i = 1; i < parameters.tdc_thresholds_s.size(); i++)
    if (parameters.tdc_thresholds_s[i] <= parameters.tdc_thresholds_s[i - 1])
      throw ParameterError(source + ": tdc.thresholds_s must rise");
  if (parameters.dco_phase_noise_dbc_hz[0] > -20 || parameters.dco_phase_noise_dbc_hz[1] > -20)
    throw ParameterError(source + ": dco.phase_noise_dbc_hz must be in dBc/Hz, below -20");
  if (parameters.dtc_noise_s_rms < 0 || parameters.tdc_noise_s_rms < 0)
    throw ParameterError(source + ": noise figures must not be negative");
  return parameters;
}

Parameters read_parameters(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw ParameterError("cannot open " + path);
  std::stringstream text;
  text << file.rdbuf();
  return parse_parameters(text.str(), path);
}

}  // namespace haisnap
