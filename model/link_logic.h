// Verilated logic in the link model
#pragma once

#include "link_host.h"
#include "link_sim.h"

#include <memory>

class VerilatedContext;
class Vrudi_logic;

namespace rudi {

class VerilatedLogic : public LogicPort, public BusPort {
public:
    VerilatedLogic();
    ~VerilatedLogic() override;

    LogicOutputs evaluate(const LogicInputs& inputs) override;
    void set_bus(int addr, unsigned wdata, bool we) override;
    void set_reset(bool asserted) override;
    unsigned rdata() const override;

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vrudi_logic> top_;
};

}  // namespace rudi
