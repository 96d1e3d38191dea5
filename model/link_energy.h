// Burst energy of the link model
#pragma once

namespace rudi {

struct BurstEnergy {
    double burst = 1e-6;
    double utilisation = 0.01;
    double first_good_ui = 40.0;
    double period = 0.0;
    double overhead = 0.0;
    double bits = 0.0;
    double energy = 0.0;
    double per_bit = 0.0;
    double active_per_bit = 0.0;
    double ratio = 0.0;
};

// Active through the warm-up, the first UI before good data and the burst, asleep for the rest of the period
BurstEnergy burst_energy(double power_active, double power_sleep, double warmup, double ui, double burst = 1e-6,
                         double utilisation = 0.01, double first_good_ui = 40.0);

}  // namespace rudi
