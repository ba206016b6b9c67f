// Tone runs of the real-number model

// Reads one job a line on standard input, "MODE TRIM FREQ_HZ SETTLE_S WINDOW_S",
// and answers each with "GAIN PHASE_DEG" of the differential output against a
// unit input. FREQ_HZ 0 gives the DC gain. The step is +step=SECONDS.

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <sstream>
#include <string>

#include "Vtxfilter_model.h"
#include "verilated.h"

namespace {

void clock(Vtxfilter_model& model) {
    model.clk = 1;
    model.eval();
    model.clk = 0;
    model.eval();
}

}  // namespace

int main(int argc, char** argv) {
    VerilatedContext context;
    context.commandArgs(argc, argv);
    Vtxfilter_model model(&context);

    // fixed step
    const std::string step_arg = context.commandArgsPlusMatch("step=");
    if (step_arg.empty()) {
        std::fprintf(stderr, "tone_main: no +step=SECONDS\n");
        return 2;
    }
    const double dt = std::atof(step_arg.c_str() + std::string("+step=").size());
    if (!(dt > 0.0 && dt < 1e-6)) {
        std::fprintf(stderr, "tone_main: step %s is out of range\n", step_arg.c_str());
        return 2;
    }
    model.dt = dt;
    model.pd = 0;
    model.reset = 1;
    model.vin = 0.0;
    model.eval();

    std::string line;
    while (std::getline(std::cin, line)) {
        if (line.empty()) continue;
        std::istringstream words(line);
        int mode = -1, trim = -1;
        double freq = -1.0, settle = -1.0, window = -1.0;
        if (!(words >> mode >> trim >> freq >> settle >> window) || mode < 0 || mode > 1 || trim < 0 ||
            trim > 15 || freq < 0.0 || settle < 0.0 || window <= 0.0) {
            std::fprintf(stderr, "tone_main: bad job: %s\n", line.c_str());
            return 2;
        }

        // start from rest
        model.mode = mode;
        model.trim = trim;
        model.reset = 1;
        model.vin = 0.0;
        clock(model);
        model.reset = 0;

        // settle, then correlate over whole periods
        const double omega = 2.0 * M_PI * freq;
        const long settle_steps = static_cast<long>(std::ceil(settle / dt));
        long window_steps = static_cast<long>(std::ceil(window / dt));
        if (freq > 0.0) {
            const double periods = std::ceil(window * freq);
            window_steps = static_cast<long>(std::llround(periods / (freq * dt)));
        }
        double in_phase = 0.0, quadrature = 0.0, sum = 0.0;
        for (long n = 0; n < settle_steps + window_steps; ++n) {
            const double t = n * dt;
            model.vin = freq > 0.0 ? std::sin(omega * t) : 1.0;
            clock(model);
            if (n < settle_steps) continue;
            const double t_out = t + dt;
            in_phase += model.vout * std::sin(omega * t_out);
            quadrature += model.vout * std::cos(omega * t_out);
            sum += model.vout;
        }
        if (context.gotFinish()) return 1;

        double gain, phase;
        if (freq > 0.0) {
            gain = 2.0 * std::hypot(in_phase, quadrature) / window_steps;
            phase = std::atan2(quadrature, in_phase) * 180.0 / M_PI;
        } else {
            gain = sum / window_steps;
            phase = 0.0;
        }
        if (!std::isfinite(gain)) {
            std::fprintf(stderr, "tone_main: the model diverged on job: %s\n", line.c_str());
            return 1;
        }
        std::printf("%.12e %.6f\n", gain, phase);
        std::fflush(stdout);
    }
    return 0;
}
