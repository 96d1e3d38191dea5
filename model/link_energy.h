// Burst energy of the link model
#pragma once

namespace rudi {

struct BurstEnergy {
    double burst = 1e-6;
    double utilisation = 0.01;
    double awake = 0.0;
    double period = 0.0;
    double bits = 0.0;
    double energy = 0.0;
    double per_bit = 0.0;
    double active_per_bit = 0.0;
    double ratio = 0.0;
};

// Active for the awake time around each burst, asleep for the rest of the period
BurstEnergy burst_energy(double power_active, double power_sleep, double awake, double ui, double burst = 1e-6,
                         double utilisation = 0.01);

}  // namespace rudi
