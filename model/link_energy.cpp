// Burst energy of the link model
#include "link_energy.h"

#include "measure.h"

#include <cmath>

namespace rudi {

BurstEnergy burst_energy(double power_active, double power_sleep, double awake, double ui, double burst,
                         double utilisation)
{
    if (!(power_active > 0.0 && power_sleep >= 0.0 && ui > 0.0 && burst > 0.0) || !std::isfinite(power_active) ||
        !std::isfinite(power_sleep))
        throw InputError("burst energy needs positive active power, UI and burst, and no negative sleep power");
    if (!(utilisation > 0.0 && utilisation <= 1.0))
        throw InputError("utilisation must lie in (0, 1]");
    if (!(awake >= burst))
        throw InputError("the awake time is shorter than the burst");

    BurstEnergy result;
    result.burst = burst;
    result.utilisation = utilisation;
    result.awake = awake;
    result.period = burst / utilisation;
    if (awake > result.period)
        throw InputError("the awake time does not fit in the period");
    result.bits = burst / ui;
    result.energy = power_active * awake + power_sleep * (result.period - awake);
    result.per_bit = result.energy / result.bits;
    result.active_per_bit = power_active * ui;
    result.ratio = result.per_bit / result.active_per_bit;
    return result;
}

}  // namespace rudi
