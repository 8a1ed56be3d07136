// Record readers

#pragma once

#include <complex>
#include <stdexcept>
#include <vector>

namespace haisnap {

class RecordError : public std::runtime_error {
public:
  using std::runtime_error::runtime_error;
};

std::vector<std::complex<double>> fft(const std::vector<std::complex<double>>& input);

// rms time error from a phase record's spectrum between two offsets
double integrated_jitter(const std::vector<double>& time_error_s, double sample_hz, double low_hz,
                         double high_hz);

struct Tone {
  double frequency_hz = 0;
  double dbc = 0;
};

struct DensityPoint {
  double frequency_hz = 0;
  double dbc_hz = 0;
};

// Single-sideband phase noise of a phase record, averaged over log-spaced bands
std::vector<DensityPoint> phase_noise_density(const std::vector<double>& time_error_s, double sample_hz,
                                              double carrier_hz, double low_hz, double high_hz, int per_decade);

// Largest tone of a phase record at or above low_hz, as a sideband in dBc
Tone largest_tone(const std::vector<double>& time_error_s, double sample_hz, double carrier_hz, double low_hz);

// Peak-to-peak of the part of a record coherent with a tone and its harmonics
double coherent_peak_to_peak(const std::vector<double>& record, double sample_hz, double tone_hz, int harmonics);

// Time from start after which every value stays within +-limit
double settling_time(const std::vector<double>& times_s, const std::vector<double>& values, double limit,
                     double start_s, double hold_s);

// Moving average of the frequency from phase samples, over window samples, at each window end
std::vector<double> average_frequency(const std::vector<long double>& phase_cycles, double sample_hz,
                                      int window, double scale);

// Worst-channel picks, by index
size_t pick_highest(const std::vector<double>& values);
size_t pick_lowest(const std::vector<double>& values);
size_t pick_farthest_ratio(const std::vector<double>& values, double target);

}  // namespace haisnap
