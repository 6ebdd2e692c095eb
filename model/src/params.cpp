// EMILC loop model: reading and checking the parameter file.
#include "params.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <vector>

namespace emilc {

double CodeTable::at(int band, int fine) const {
  if (band < 0 || band >= kBands || fine < 0 || fine >= kFines)
    throw ModelError("code out of range: band " + std::to_string(band) + " fine " + std::to_string(fine));
  return f_[band][fine];
}

double CodeTable::fmin() const {
  double low = f_[0][0];
  for (const auto& band : f_)
    for (double f : band) low = std::min(low, f);
  return low;
}

double CodeTable::fmax() const {
  double high = f_[0][0];
  for (const auto& band : f_)
    for (double f : band) high = std::max(high, f);
  return high;
}

void CodeTable::set_band(int band, const std::array<double, kFines>& sampled, const std::array<bool, kFines>& present) {
  // Linear interpolation in fine between the sampled codes on either side.
  int below = 0;
  for (int fine = 0; fine < kFines; ++fine) {
    if (present[fine]) {
      f_[band][fine] = sampled[fine];
      below = fine;
      continue;
    }
    int above = fine + 1;
    while (!present[above]) ++above;   // fine 127 is present, checked by the parser
    // f = f(below) + (f(above) - f(below)) (fine - below) / (above - below)
    f_[band][fine] = sampled[below] + (sampled[above] - sampled[below]) * (fine - below) / double(above - below);
  }
}

namespace {

double number(const std::string& word, const std::string& where) {
  errno = 0;
  char* end = nullptr;
  double value = std::strtod(word.c_str(), &end);
  if (word.empty() || end != word.c_str() + word.size() || errno == ERANGE || !std::isfinite(value))
    throw ModelError(where + ": not a number: '" + word + "'");
  return value;
}

int integer(const std::string& word, const std::string& where, int low, int high) {
  double value = number(word, where);
  if (value != std::floor(value) || value < low || value > high)
    throw ModelError(where + ": '" + word + "' is not a whole number from " + std::to_string(low) + " to " +
                     std::to_string(high));
  return int(value);
}

}  // namespace

Params parse_params(std::istream& in, const std::string& name) {
  Params p;
  static const std::set<std::string> numeric = {
      "f_ref_hz", "t0_c", "vdd0_v", "vddh0_v", "tc1_per_k", "tc2_per_k2", "kvdd_per_v", "kvddh_per_v",
      "kappa", "inj_delay_s", "inj_delay_per_v", "inj_delay_per_k", "lock_range_pct", "code_kick_ui",
      "lock_phase_per_k"};
  static const std::set<std::string> required = {
      "f_ref_hz", "t0_c", "vdd0_v", "vddh0_v", "tc1_per_k", "kvdd_per_v", "kvddh_per_v",
      "kappa", "inj_delay_s", "inj_delay_per_v", "inj_delay_per_k"};
  std::map<std::string, double> values;
  std::set<std::string> seen;
  std::array<std::array<double, kFines>, kBands> sampled{};
  std::array<std::array<bool, kFines>, kBands> present{};

  std::string line;
  int number_of_line = 0;
  while (std::getline(in, line)) {
    ++number_of_line;
    const std::string where = name + ":" + std::to_string(number_of_line);
    if (auto hash = line.find('#'); hash != std::string::npos) line.erase(hash);
    std::istringstream fields(line);
    std::vector<std::string> words;
    for (std::string word; fields >> word;) words.push_back(word);
    if (words.empty()) continue;
    const std::string& key = words[0];
    if (key == "code") {
      if (words.size() != 4) throw ModelError(where + ": 'code' needs BAND FINE F_HZ");
      int band = integer(words[1], where, 0, kBands - 1);
      int fine = integer(words[2], where, 0, kFines - 1);
      double f = number(words[3], where);
      if (f <= 0) throw ModelError(where + ": a frequency must be positive");
      if (present[band][fine]) throw ModelError(where + ": code " + words[1] + " " + words[2] + " given twice");
      present[band][fine] = true;
      sampled[band][fine] = f;
      ++p.code_lines;
      continue;
    }
    if (key == "realign") {
      if (words.size() != 3) throw ModelError(where + ": 'realign' needs E_UI G_UI");
      const double e = number(words[1], where), g = number(words[2], where);
      if (!(std::fabs(e) < 0.5)) throw ModelError(where + ": a realign point needs |E| < 0.5 UI");
      if (!p.realign.empty() && !(e > p.realign.back().first))
        throw ModelError(where + ": realign points must be given with E strictly increasing");
      // g of the sign of e: the injection pulls the error towards 0; it may pull past 0 (|g| > |e|,
      // an over-pull: the error changes sign as it shrinks) but never leave a larger error than it
      // found, |e - g| <= |e| within the measurement's 0.02 UI: |g| <= 2 |e| + 0.02
      if ((e > 0) != (g > 0) || (e < 0) != (g < 0))
        throw ModelError(where + ": a realign point's G must have the sign of its E");
      if (std::fabs(g) > 2 * std::fabs(e) + 0.02)
        throw ModelError(where + ": a realign point's |G| exceeds 2 |E| + 0.02 UI");
      p.realign.push_back({e, g});
      continue;
    }
    if (key == "kick") {
      if (words.size() != 4) throw ModelError(where + ": 'kick' needs BITS DIR KICK_UI");
      const int bits = integer(words[1], where, 1, 7);
      if (words[2] != "up" && words[2] != "down") throw ModelError(where + ": a kick's direction is up or down");
      const int dir = words[2] == "up" ? 1 : -1;
      const double kick = number(words[3], where);
      if (!(std::fabs(kick) < 0.5)) throw ModelError(where + ": a kick needs |KICK_UI| < 0.5 UI");
      if (p.kick_table.count({bits, dir}))
        throw ModelError(where + ": the kick of " + words[1] + " bits " + words[2] + " given twice");
      p.kick_table[{bits, dir}] = kick;
      continue;
    }
    if (seen.count(key)) throw ModelError(where + ": '" + key + "' given twice");
    seen.insert(key);
    if (key == "corner" || key == "source") {
      if (words.size() != 2) throw ModelError(where + ": '" + key + "' needs one word");
      (key == "corner" ? p.corner : p.source) = words[1];
      continue;
    }
    if (!numeric.count(key)) throw ModelError(where + ": unknown key '" + key + "'");
    if (words.size() != 2) throw ModelError(where + ": '" + key + "' needs one value");
    values[key] = number(words[1], where);
  }
  if (in.bad()) throw ModelError(name + ": read error");

  for (const auto& key : required)
    if (!values.count(key)) throw ModelError(name + ": required key '" + key + "' is missing");
  for (int band = 0; band < kBands; ++band) {
    if (!present[band][0] || !present[band][kFines - 1])
      throw ModelError(name + ": band " + std::to_string(band) + " lacks fine code 0 or 127");
    p.table.set_band(band, sampled[band], present[band]);
  }

  p.f_ref_hz = values["f_ref_hz"];
  p.t0_c = values["t0_c"];
  p.vdd0_v = values["vdd0_v"];
  p.vddh0_v = values["vddh0_v"];
  p.tc1_per_k = values["tc1_per_k"];
  p.tc2_per_k2 = values.count("tc2_per_k2") ? values["tc2_per_k2"] : 0.0;
  p.kvdd_per_v = values["kvdd_per_v"];
  p.kvddh_per_v = values["kvddh_per_v"];
  p.kappa = values["kappa"];
  p.inj_delay_s = values["inj_delay_s"];
  p.inj_delay_per_v = values["inj_delay_per_v"];
  p.inj_delay_per_k = values["inj_delay_per_k"];
  if (values.count("lock_range_pct")) p.lock_range_pct = values["lock_range_pct"];
  p.code_kick_ui = values.count("code_kick_ui") ? values["code_kick_ui"] : 0.0;
  p.lock_phase_per_k = values.count("lock_phase_per_k") ? values["lock_phase_per_k"] : 0.0;
  if (values.count("code_kick_ui") && !p.kick_table.empty())
    throw ModelError(name + ": code_kick_ui and kick lines are two kick models; give one");

  if (p.f_ref_hz <= 0) throw ModelError(name + ": f_ref_hz must be positive");
  if (p.vdd0_v <= 0 || p.vddh0_v <= 0) throw ModelError(name + ": vdd0_v and vddh0_v must be positive");
  if (p.t0_c < -273.15) throw ModelError(name + ": t0_c below absolute zero");
  // e <- (1 - kappa) e converges for 0 < kappa < 2; above 1 it over-pulls (the sign alternates)
  if (!(p.kappa > 0 && p.kappa < 2)) throw ModelError(name + ": kappa must lie in (0, 2)");
  if (p.inj_delay_s <= 0) throw ModelError(name + ": inj_delay_s must be positive");
  if (p.lock_range_pct && *p.lock_range_pct <= 0) throw ModelError(name + ": lock_range_pct must be positive");
  if (p.code_kick_ui < 0) throw ModelError(name + ": code_kick_ui must not be negative");
  if (!p.realign.empty()) {
    int below = 0, above = 0;
    for (const auto& point : p.realign) {
      if (point.first < 0) ++below;
      if (point.first > 0) ++above;
    }
    if (below < 2 || above < 2)
      throw ModelError(name + ": the realign curve needs at least two points on each side of 0 (it has " +
                       std::to_string(below) + " below, " + std::to_string(above) + " above)");
  }
  return p;
}

double Params::kick_for(int bits, int dir) const {
  // the entry of this size and direction, else the nearest measured size above it (the kick grows
  // with the highest bit that changes: a step of more bits is the larger carry)
  for (int size = bits; size <= 7; ++size) {
    const auto it = kick_table.find({size, dir});
    if (it != kick_table.end()) return it->second;
  }
  throw ModelError("no kick measured for a fine step of " + std::to_string(bits) + " bits " +
                   (dir > 0 ? "up" : "down") + " or of more bits the same way");
}

Params read_params(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw ModelError(path + ": cannot open");
  return parse_params(in, path);
}

}  // namespace emilc
