#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <sstream>
#include <string>
#include <vector>

#define DLL_EXPORT extern "C" __attribute__((visibility("default")))

namespace {

// values that follow "(name" in the parameter string, up to its closing parenthesis
bool find_values(const std::string &text, const std::string &name, std::vector<double> &values)
{
    std::string key = "(" + name;
    size_t at = 0;
    while ((at = text.find(key, at)) != std::string::npos) {
        size_t after = at + key.size();
        if (after < text.size() && (text[after] == ' ' || text[after] == '\t' || text[after] == '\n')) {
            size_t end = text.find(')', after);
            if (end == std::string::npos)
                return false;
            std::istringstream stream(text.substr(after, end - after));
            values.clear();
            std::string word;
            while (stream >> word) {
                char *stop = nullptr;
                double value = std::strtod(word.c_str(), &stop);
                if (stop == word.c_str() || *stop != '\0')
                    return false;
                values.push_back(value);
            }
            return !values.empty();
        }
        at = after;
    }
    return false;
}

bool find_value(const std::string &text, const std::string &name, double &value)
{
    std::vector<double> values;
    if (!find_values(text, name, values) || values.size() != 1)
        return false;
    value = values[0];
    return true;
}

struct Curve {
    std::vector<double> line_mv;
    std::vector<double> output_mv;

    double operator()(double line) const
    {
        size_t n = line_mv.size();
        if (line <= line_mv[0])
            return output_mv[0] + slope(0) * (line - line_mv[0]);
        if (line >= line_mv[n - 1])
            return output_mv[n - 1] + slope(n - 2) * (line - line_mv[n - 1]);
        size_t high = 1;
        while (line_mv[high] < line)
            ++high;
        double fraction = (line - line_mv[high - 1]) / (line_mv[high] - line_mv[high - 1]);
        return output_mv[high - 1] + fraction * (output_mv[high] - output_mv[high - 1]);
    }

    double slope(size_t k) const
    {
        return (output_mv[k + 1] - output_mv[k]) / (line_mv[k + 1] - line_mv[k]);
    }
};

// (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) by the bilinear transform, transposed direct form II
struct Filter {
    double n0 = 1, n1 = 0, n2 = 0, d1 = 0, d2 = 0;
    double state1 = 0, state2 = 0;

    void design(double zero_hz, double pole1_hz, double pole2_hz, double dt)
    {
        double wz = 2 * M_PI * zero_hz, wp1 = 2 * M_PI * pole1_hz, wp2 = 2 * M_PI * pole2_hz;
        double b1 = 1 / wz, b0 = 1;
        double a2 = 1 / (wp1 * wp2), a1 = 1 / wp1 + 1 / wp2, a0 = 1;
        double k = 2 / dt;
        double d0 = a2 * k * k + a1 * k + a0;
        n0 = (b1 * k + b0) / d0;
        n1 = 2 * b0 / d0;
        n2 = (b0 - b1 * k) / d0;
        d1 = (2 * a0 - 2 * a2 * k * k) / d0;
        d2 = (a2 * k * k - a1 * k + a0) / d0;
        state1 = state2 = 0;
    }

    double step(double in)
    {
        double out = n0 * in + state1;
        state1 = n1 * in - d1 * out + state2;
        state2 = n2 * in - d2 * out;
        return out;
    }
};

struct Receiver {
    Curve curve;
    Filter filter;
    double dt = 0, ui = 0;
    double gain = 1, offset_mv = 0, delay = 0, vref_mv = 0;
    double first_sample = 0, phase_b_offset = 0;
    double thresholds_mv[6] = {0, 0, 0, 0, 0, 0};
    double slicer_offsets_mv[6] = {0, 0, 0, 0, 0, 0};
    double apertures[6] = {0, 0, 0, 0, 0, 0};
    long long index = 0;
    long long next_symbol = 0;
    std::vector<double> history;
    std::string out;
    std::string message;

    // clock crossing of symbol j on the filter's own output, before the waveform's delay
    double instant(long long j) const
    {
        return first_sample + j * ui + ((j % 2) ? phase_b_offset : 0.0) - delay;
    }

    double at(double time) const
    {
        double position = time / dt;
        long long low = (long long)std::floor(position);
        long long oldest = index - (long long)history.size();
        if (low < oldest || low + 1 >= index)
            return NAN;
        double fraction = position - low;
        const double *ring = history.data();
        size_t size = history.size();
        return ring[low % size] * (1 - fraction) + ring[(low + 1) % size] * fraction;
    }
};

bool read_parameters(Receiver &rx, const std::string &text)
{
    std::vector<double> curve, thresholds, offsets, apertures;
    double zero_hz, pole1_hz, pole2_hz, delay_ps, first_ps, phase_b_ps;
    if (!find_value(text, "ctle_zero_hz", zero_hz) || !find_value(text, "ctle_pole1_hz", pole1_hz)
        || !find_value(text, "ctle_pole2_hz", pole2_hz) || !find_value(text, "ctle_delay_ps", delay_ps)
        || !find_value(text, "ctle_gain", rx.gain) || !find_value(text, "ctle_offset_mv", rx.offset_mv)
        || !find_value(text, "vref_mv", rx.vref_mv) || !find_value(text, "first_sample_ps", first_ps)
        || !find_value(text, "phase_b_offset_ps", phase_b_ps)) {
        rx.message = "missing or unreadable ctle, vref or sampling parameter";
        return false;
    }
    if (!find_values(text, "ctle_curve", curve) || curve.size() < 4 || curve.size() % 2) {
        rx.message = "ctle_curve needs pairs of line and output in mV";
        return false;
    }
    if (!find_values(text, "thresholds_mv", thresholds) || thresholds.size() != 6
        || !find_values(text, "slicer_offsets_mv", offsets) || offsets.size() != 6
        || !find_values(text, "slicer_apertures_ps", apertures) || apertures.size() != 6) {
        rx.message = "thresholds_mv, slicer_offsets_mv and slicer_apertures_ps need six values each";
        return false;
    }
    if (!(zero_hz > 0 && pole1_hz > 0 && pole2_hz > 0)) {
        rx.message = "ctle zero and poles must be positive";
        return false;
    }
    for (size_t k = 0; k < curve.size(); k += 2) {
        rx.curve.line_mv.push_back(curve[k]);
        rx.curve.output_mv.push_back(curve[k + 1]);
        if (k > 0 && curve[k] <= curve[k - 2]) {
            rx.message = "ctle_curve line values must rise";
            return false;
        }
    }
    for (int k = 0; k < 6; ++k) {
        rx.thresholds_mv[k] = thresholds[k];
        rx.slicer_offsets_mv[k] = offsets[k];
        rx.apertures[k] = apertures[k] * 1e-12;
    }
    rx.filter.design(zero_hz, pole1_hz, pole2_hz, rx.dt);
    rx.delay = delay_ps * 1e-12;
    rx.first_sample = first_ps * 1e-12;
    rx.phase_b_offset = phase_b_ps * 1e-12;
    return true;
}

char *keep(Receiver &rx, const std::string &text)
{
    rx.out = text;
    return const_cast<char *>(rx.out.c_str());
}

}  // namespace

DLL_EXPORT long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval,
                         double bit_time, char *AMI_parameters_in, char **AMI_parameters_out,
                         void **AMI_memory_handle, char **msg)
{
    // ctypes callers may pass 32-bit integers in the 64-bit slots, so only the low halves are read
    int rows = (int)(aggressors & 0xffffffff) + 1;
    int size = (int)(row_size & 0xffffffff);
    Receiver *rx = new Receiver();
    *AMI_memory_handle = rx;
    rx->dt = sample_interval;
    rx->ui = bit_time;
    std::string text = AMI_parameters_in ? AMI_parameters_in : "";
    if (!(sample_interval > 0 && bit_time > 0) || !read_parameters(*rx, text)) {
        if (rx->message.empty())
            rx->message = "sample interval and bit time must be positive";
        *msg = const_cast<char *>(rx->message.c_str());
        *AMI_parameters_out = keep(*rx, "(elam_rx )");
        return 0;
    }

    // impulse response: the curve's slope at vref, the filter, then the delay
    double slope = (rx->curve(rx->vref_mv + 1) - rx->curve(rx->vref_mv - 1)) / 2 * rx->gain;
    double shift = rx->delay / sample_interval;
    for (int row = 0; row < rows; ++row) {
        double *h = impulse_matrix + (size_t)row * size;
        Filter filter = rx->filter;
        std::vector<double> filtered(size);
        for (int i = 0; i < size; ++i)
            filtered[i] = slope * filter.step(h[i]);
        for (int i = 0; i < size; ++i) {
            double position = i - shift;
            long low = (long)std::floor(position);
            double fraction = position - low;
            double a = (low >= 0 && low < size) ? filtered[low] : 0.0;
            double b = (low + 1 >= 0 && low + 1 < size) ? filtered[low + 1] : 0.0;
            h[i] = a * (1 - fraction) + b * fraction;
        }
    }
    rx->history.assign((size_t)(4 * bit_time / sample_interval) + 8, 0.0);
    rx->message = "ELAM receiver: CTLE static curve and filter, six slicers";
    *msg = const_cast<char *>(rx->message.c_str());
    *AMI_parameters_out = keep(*rx, "(elam_rx )");
    return 1;
}

DLL_EXPORT long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out,
                            void *AMI_memory)
{
    Receiver *rx = static_cast<Receiver *>(AMI_memory);
    int size = (int)(wave_size & 0xffffffff);
    if (!rx || rx->dt <= 0 || rx->history.empty()) {
        if (clock_times)
            clock_times[0] = -1;
        return 0;
    }
    std::ostringstream decisions;
    int clocks = 0;
    size_t ring = rx->history.size();
    double delay_samples = std::max(rx->delay, 0.0) / rx->dt;
    for (int i = 0; i < size; ++i) {
        double static_mv = rx->curve(wave[i] * 1e3) * rx->gain + rx->offset_mv;
        rx->history[rx->index % ring] = rx->filter.step(static_mv);
        ++rx->index;

        // slicers: a symbol is decided once the filter output at its latest slicer's aperture is known
        while (true) {
            double instant = rx->instant(rx->next_symbol);
            int phase = (rx->next_symbol % 2) ? 3 : 0;
            double latest = std::max(rx->apertures[phase], std::max(rx->apertures[phase + 1], rx->apertures[phase + 2]));
            if ((instant + latest) / rx->dt + 1 >= rx->index)
                break;
            // an instant before the first sample is reported as level -1, so the count stays aligned
            int level = 0;
            for (int k = 0; k < 3; ++k) {
                double value = rx->at(instant + rx->apertures[phase + k]);
                if (std::isnan(value)) {
                    level = -1;
                    break;
                }
                level += (value + rx->slicer_offsets_mv[phase + k] > rx->thresholds_mv[phase + k]) ? 1 : 0;
            }
            decisions << " " << level;
            // the caller reads the delayed waveform, so the clock moves with the delay
            clock_times[clocks++] = instant + std::max(rx->delay, 0.0) - rx->ui / 2;
            ++rx->next_symbol;
        }

        double position = (rx->index - 1) - delay_samples;
        long long low = (long long)std::floor(position);
        double fraction = position - low;
        long long oldest = rx->index - (long long)ring;
        double a = (low >= oldest && low >= 0) ? rx->history[low % ring] : 0.0;
        double b = (low + 1 >= oldest && low + 1 >= 0 && low + 1 < rx->index) ? rx->history[(low + 1) % ring] : 0.0;
        wave[i] = (a * (1 - fraction) + b * fraction) * 1e-3;
    }
    clock_times[clocks] = -1;
    *AMI_parameters_out = keep(*rx, "(elam_rx (decisions" + decisions.str() + "))");
    return 1;
}

DLL_EXPORT long AMI_Close(void *AMI_memory)
{
    delete static_cast<Receiver *>(AMI_memory);
    return 1;
}
