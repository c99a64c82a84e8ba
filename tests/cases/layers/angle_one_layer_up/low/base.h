#pragma once

namespace low {

int base();

}
