// Verilated logic in the link model
#include "link_logic.h"

#include "Vrudi_logic.h"
#include "verilated.h"

namespace rudi {

VerilatedLogic::VerilatedLogic() : context_(new VerilatedContext), top_(new Vrudi_logic(context_.get()))
{
    top_->ref_clk = 0;
    top_->rst_n = 0;
    top_->addr = 0;
    top_->wdata = 0;
    top_->we = 0;
    top_->clk_div = 0;
    top_->dat = 0;
    top_->edg = 0;
    top_->fire = 0;
    top_->eval();
}

VerilatedLogic::~VerilatedLogic()
{
    top_->final();
}

LogicOutputs VerilatedLogic::evaluate(const LogicInputs& inputs)
{
    top_->ref_clk = inputs.ref_clk;
    top_->clk_div = inputs.clk_div;
    top_->fire = inputs.fire;
    top_->dat = static_cast<uint8_t>(inputs.dat);
    top_->edg = static_cast<uint8_t>(inputs.edg);
    top_->eval();

    LogicOutputs outputs;
    outputs.en_bias = top_->en_bias;
    outputs.en_ctle = top_->en_ctle;
    outputs.en_clk = top_->en_clk;
    outputs.arm = top_->arm;
    outputs.force = top_->force;
    outputs.cal = top_->cal;
    outputs.ctle_code = top_->ctle_code;
    outputs.dco_band = top_->dco_band;
    outputs.dco_code = top_->dco_code;
    outputs.sd_code = top_->sd_code;
    outputs.trim = unpack_trims(top_->trim);
    outputs.word_clk = top_->word_clk;
    outputs.word = top_->word;
    outputs.word_valid = top_->word_valid;
    return outputs;
}

void VerilatedLogic::set_bus(int addr, unsigned wdata, bool we)
{
    top_->addr = static_cast<uint8_t>(addr);
    top_->wdata = static_cast<uint16_t>(wdata);
    top_->we = we;
}

void VerilatedLogic::set_reset(bool asserted)
{
    top_->rst_n = !asserted;
}

unsigned VerilatedLogic::rdata() const
{
    return top_->rdata;
}

}  // namespace rudi
