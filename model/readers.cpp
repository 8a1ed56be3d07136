// Record readers

#include "readers.h"

#include <algorithm>
#include <cmath>
#include <string>

namespace haisnap {

namespace {

void check_record(const std::vector<double>& record, size_t least, const char* what) {
  if (record.empty()) throw RecordError(std::string(what) + ": the record is missing or empty");
  if (record.size() < least)
    throw RecordError(std::string(what) + ": the record has " + std::to_string(record.size()) +
                      " samples, at least " + std::to_string(least) + " are needed");
  for (double value : record)
    if (!std::isfinite(value)) throw RecordError(std::string(what) + ": the record holds a non-finite value");
}

size_t smallest_factor(size_t n) {
  for (size_t p = 2; p * p <= n; p++)
    if (n % p == 0) return p;
  return n;
}

std::vector<std::complex<double>> windowed(const std::vector<double>& record, const std::vector<double>& window) {
  double mean = 0;
  for (double value : record) mean += value;
  mean /= record.size();
  std::vector<std::complex<double>> data(record.size());
  for (size_t i = 0; i < record.size(); i++) data[i] = (record[i] - mean) * window[i];
  return data;
}

// One-sided density of a record through a Hann window, s^2/Hz at each bin
std::vector<double> hann_density(const std::vector<double>& record, double sample_hz) {
  size_t n = record.size();
  std::vector<double> window(n);
  double power = 0;
  for (size_t i = 0; i < n; i++) {
    window[i] = 0.5 - 0.5 * std::cos(2 * M_PI * i / n);
    power += window[i] * window[i];
  }
  auto spectrum = fft(windowed(record, window));
  std::vector<double> density(n / 2 + 1);
  for (size_t k = 1; k <= n / 2; k++) density[k] = 2 * std::norm(spectrum[k]) / (sample_hz * power);
  return density;
}

}  // namespace

std::vector<std::complex<double>> fft(const std::vector<std::complex<double>>& input) {
  // Split by the smallest prime factor and recurse
  // A 1 ms record at 48 MHz has 48,000 = 2^7 3 5^3 samples, so no padding is needed.
  size_t n = input.size();
  if (n <= 1) return input;
  size_t p = smallest_factor(n);
  size_t m = n / p;
  std::vector<std::vector<std::complex<double>>> parts(p);
  for (size_t r = 0; r < p; r++) {
    std::vector<std::complex<double>> part(m);
    for (size_t j = 0; j < m; j++) part[j] = input[j * p + r];
    parts[r] = m > 1 ? fft(part) : part;
  }
  std::vector<std::complex<double>> output(n);
  for (size_t k = 0; k < n; k++) {
    std::complex<double> sum = 0;
    for (size_t r = 0; r < p; r++) sum += std::polar(1.0, -2 * M_PI * double(r * k % n) / n) * parts[r][k % m];
    output[k] = sum;
  }
  return output;
}

double integrated_jitter(const std::vector<double>& time_error_s, double sample_hz, double low_hz,
                         double high_hz) {
  if (!(low_hz > 0 && high_hz > low_hz && high_hz <= sample_hz / 2))
    throw RecordError("jitter: the band must lie inside half the sample rate");
  // Two bins below the band's low end at least, so that its first bin is resolved
  check_record(time_error_s, static_cast<size_t>(std::ceil(2 * sample_hz / low_hz)), "jitter");

  // Sum the density over the band
  auto density = hann_density(time_error_s, sample_hz);
  double bin = sample_hz / time_error_s.size();
  double variance = 0;
  for (size_t k = 1; k < density.size(); k++) {
    double frequency = k * bin;
    if (frequency < low_hz || frequency > high_hz) continue;
    variance += density[k] * bin;
  }
  return std::sqrt(variance);
}

std::vector<DensityPoint> phase_noise_density(const std::vector<double>& time_error_s, double sample_hz,
                                              double carrier_hz, double low_hz, double high_hz, int per_decade) {
  if (!(low_hz > 0 && high_hz > low_hz && high_hz <= sample_hz / 2) || per_decade < 1)
    throw RecordError("density: the band must lie inside half the sample rate");
  check_record(time_error_s, static_cast<size_t>(std::ceil(2 * sample_hz / low_hz)), "density");

  auto density = hann_density(time_error_s, sample_hz);
  double bin = sample_hz / time_error_s.size();

  // Average each band, then turn s^2/Hz into L(f) = (2 pi fc)^2 Sx / 2
  std::vector<DensityPoint> points;
  double ratio = std::pow(10.0, 1.0 / per_decade);
  for (double start = low_hz; start < high_hz * (1 - 1e-9); start *= ratio) {
    double stop = std::min(start * ratio, high_hz);
    double sum = 0;
    int bins = 0;
    for (size_t k = static_cast<size_t>(std::ceil(start / bin)); k < density.size() && k * bin < stop; k++) {
      sum += density[k];
      bins++;
    }
    if (bins == 0) continue;
    double level = sum / bins * std::pow(2 * M_PI * carrier_hz, 2) / 2;
    points.push_back({std::sqrt(start * stop), 10 * std::log10(std::max(level, 1e-300))});
  }
  return points;
}

Tone largest_tone(const std::vector<double>& time_error_s, double sample_hz, double carrier_hz, double low_hz) {
  if (!(low_hz > 0 && low_hz < sample_hz / 2)) throw RecordError("spur: the search must start below half the sample rate");
  check_record(time_error_s, static_cast<size_t>(std::ceil(10 * sample_hz / low_hz)), "spur");

  // Flat-top window, so that a tone between bins reads within 0.02 dB
  static const double terms[] = {0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368};
  size_t n = time_error_s.size();
  std::vector<double> window(n);
  double gain = 0;
  for (size_t i = 0; i < n; i++) {
    double x = 2 * M_PI * i / n;
    window[i] = terms[0] - terms[1] * std::cos(x) + terms[2] * std::cos(2 * x) - terms[3] * std::cos(3 * x) +
                terms[4] * std::cos(4 * x);
    gain += window[i];
  }
  auto spectrum = fft(windowed(time_error_s, window));

  // Take the largest bin and read it as a phase tone of beta/2 a sideband
  double bin = sample_hz / n;
  size_t best = 0;
  double best_amplitude = -1;
  for (size_t k = static_cast<size_t>(std::ceil(low_hz / bin)); k < n / 2; k++) {
    double amplitude = 2 * std::abs(spectrum[k]) / gain;
    if (amplitude > best_amplitude) {
      best_amplitude = amplitude;
      best = k;
    }
  }
  if (best_amplitude <= 0) throw RecordError("spur: the record holds no tone");
  double beta = 2 * M_PI * carrier_hz * best_amplitude;
  return {best * bin, 20 * std::log10(beta / 2)};
}

double coherent_peak_to_peak(const std::vector<double>& record, double sample_hz, double tone_hz, int harmonics) {
  if (!(tone_hz > 0 && tone_hz < sample_hz / 2) || harmonics < 1) throw RecordError("coherent: bad tone");

  // Use whole tone periods only, so the harmonics stay orthogonal
  double period = sample_hz / tone_hz;
  int repeat = 1;
  while (repeat < 1000 && std::fabs(period * repeat - std::round(period * repeat)) > 1e-6) repeat++;
  if (repeat == 1000) throw RecordError("coherent: the tone has no whole number of samples in 1000 periods");
  size_t block = static_cast<size_t>(std::lround(period * repeat));
  check_record(record, block, "coherent");
  size_t used = record.size() / block * block;

  // Project on each harmonic and rebuild one period of the coherent part
  std::vector<std::complex<double>> parts(harmonics + 1);
  for (int h = 1; h <= harmonics; h++) {
    std::complex<double> sum = 0;
    for (size_t i = 0; i < used; i++) sum += record[i] * std::polar(1.0, -2 * M_PI * h * tone_hz * i / sample_hz);
    parts[h] = 2.0 * sum / static_cast<double>(used);
  }
  double low = 1e300, high = -1e300;
  for (int k = 0; k < 1000; k++) {
    double value = 0;
    for (int h = 1; h <= harmonics; h++) value += std::real(parts[h] * std::polar(1.0, 2 * M_PI * h * k / 1000.0));
    low = std::min(low, value);
    high = std::max(high, value);
  }
  return high - low;
}

double settling_time(const std::vector<double>& times_s, const std::vector<double>& values, double limit,
                     double start_s, double hold_s) {
  if (times_s.empty() || values.empty()) throw RecordError("settling: the record is missing or empty");
  if (times_s.size() != values.size()) throw RecordError("settling: times and values differ in length");
  for (size_t i = 0; i < values.size(); i++) {
    if (!std::isfinite(values[i]) || !std::isfinite(times_s[i])) throw RecordError("settling: non-finite sample");
    if (i > 0 && times_s[i] <= times_s[i - 1]) throw RecordError("settling: the times do not rise");
  }

  // Walk back from the end to the last sample outside the limit
  size_t first_inside = values.size();
  while (first_inside > 0 && std::fabs(values[first_inside - 1]) <= limit) first_inside--;
  if (first_inside == values.size()) throw RecordError("settling: the record ends outside the limit");
  if (times_s.back() - times_s[first_inside] < hold_s)
    throw RecordError("settling: the record ends before the value has held for long enough");
  double settled = times_s[first_inside] - start_s;
  return settled < 0 ? 0 : settled;
}

std::vector<double> average_frequency(const std::vector<long double>& phase_cycles, double sample_hz, int window,
                                      double scale) {
  if (window < 1 || phase_cycles.size() <= static_cast<size_t>(window))
    throw RecordError("frequency: the record is shorter than one averaging window");
  std::vector<double> averages;
  for (size_t i = window; i < phase_cycles.size(); i++)
    averages.push_back(static_cast<double>((phase_cycles[i] - phase_cycles[i - window]) * sample_hz / window) * scale);
  return averages;
}

namespace {

template <typename Better>
size_t pick(const std::vector<double>& values, Better better, const char* what) {
  if (values.empty()) throw RecordError(std::string(what) + ": no values to pick from");
  size_t best = 0;
  for (size_t i = 0; i < values.size(); i++) {
    if (!std::isfinite(values[i])) throw RecordError(std::string(what) + ": non-finite value");
    if (better(values[i], values[best])) best = i;
  }
  return best;
}

}  // namespace

size_t pick_highest(const std::vector<double>& values) {
  return pick(values, [](double a, double b) { return a > b; }, "highest");
}

size_t pick_lowest(const std::vector<double>& values) {
  return pick(values, [](double a, double b) { return a < b; }, "lowest");
}

size_t pick_farthest_ratio(const std::vector<double>& values, double target) {
  for (double value : values)
    if (!(value > 0)) throw RecordError("farthest: every value must be positive");
  return pick(values, [target](double a, double b) {
    return std::fabs(std::log(a / target)) > std::fabs(std::log(b / target));
  }, "farthest");
}

}  // namespace haisnap
